magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 284 518 704
<< nmos >>
rect 81 83 111 213
rect 177 83 207 213
rect 273 83 303 213
rect 369 83 399 213
<< pmos >>
rect 81 332 111 532
rect 177 332 207 532
rect 273 332 303 532
rect 369 332 399 532
<< ndiff >>
rect 27 83 69 123
rect 69 83 81 157
rect 111 83 161 123
rect 161 83 177 157
rect 207 83 257 123
rect 257 83 273 157
rect 303 83 353 123
rect 353 83 369 157
rect 399 83 445 123
rect 445 83 453 157
rect 27 123 35 157
rect 111 123 127 157
rect 207 123 223 157
rect 303 123 319 157
rect 399 123 411 157
rect 27 157 81 213
rect 111 157 177 213
rect 207 157 273 213
rect 303 157 369 213
rect 399 157 453 213
<< pdiff >>
rect 27 332 81 350
rect 111 332 177 350
rect 207 332 273 350
rect 303 332 369 350
rect 399 332 453 350
rect 27 350 35 384
rect 69 350 81 520
rect 111 350 127 384
rect 161 350 177 520
rect 207 350 223 384
rect 257 350 273 520
rect 303 350 319 384
rect 353 350 369 520
rect 399 350 411 384
rect 445 350 453 520
rect 27 384 69 418
rect 111 384 161 418
rect 207 384 257 418
rect 303 384 353 418
rect 399 384 445 418
rect 27 418 35 452
rect 111 418 127 452
rect 207 418 223 452
rect 303 418 319 452
rect 399 418 411 452
rect 27 452 69 486
rect 111 452 161 486
rect 207 452 257 486
rect 303 452 353 486
rect 399 452 445 486
rect 27 486 35 520
rect 111 486 127 520
rect 207 486 223 520
rect 303 486 319 520
rect 399 486 411 520
rect 27 520 81 532
rect 111 520 177 532
rect 207 520 273 532
rect 303 520 369 532
rect 399 520 453 532
<< ndiffc >>
rect 35 123 69 157
rect 127 123 161 157
rect 223 123 257 157
rect 319 123 353 157
rect 411 123 445 157
<< pdiffc >>
rect 35 350 69 384
rect 127 350 161 384
rect 223 350 257 384
rect 319 350 353 384
rect 411 350 445 384
rect 35 418 69 452
rect 127 418 161 452
rect 223 418 257 452
rect 319 418 353 452
rect 411 418 445 452
rect 35 486 69 520
rect 127 486 161 520
rect 223 486 257 520
rect 319 486 353 520
rect 411 486 445 520
<< poly >>
rect 81 57 111 83
rect 177 57 207 83
rect 273 57 303 83
rect 369 57 399 83
rect 81 213 111 235
rect 177 213 207 235
rect 273 213 303 235
rect 369 213 399 235
rect 69 235 123 251
rect 165 235 219 251
rect 261 235 315 251
rect 357 235 411 251
rect 69 251 79 285
rect 113 251 123 285
rect 165 251 175 285
rect 209 251 219 285
rect 261 251 271 285
rect 305 251 315 285
rect 357 251 367 285
rect 401 251 411 285
rect 69 285 123 301
rect 165 285 219 301
rect 261 285 315 301
rect 357 285 411 301
rect 81 301 111 332
rect 177 301 207 332
rect 273 301 303 332
rect 369 301 399 332
rect 81 532 111 558
rect 177 532 207 558
rect 273 532 303 558
rect 369 532 399 558
<< polycont >>
rect 79 251 113 285
rect 175 251 209 285
rect 271 251 305 285
rect 367 251 401 285
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 480 17
rect 31 17 35 157
rect 35 17 69 123
rect 223 17 257 123
rect 411 17 449 123
rect 127 107 161 123
rect 445 123 449 173
rect 31 157 69 173
rect 223 157 257 173
rect 319 157 353 173
rect 411 157 445 173
rect 127 165 161 173
rect 79 235 113 242
rect 175 235 209 242
rect 271 235 305 242
rect 367 235 401 242
rect 113 242 175 276
rect 209 242 271 276
rect 305 242 367 276
rect 79 285 113 301
rect 175 285 209 301
rect 271 285 305 301
rect 367 285 401 301
rect 31 334 69 350
rect 127 334 161 350
rect 223 334 257 350
rect 319 334 353 350
rect 411 334 449 350
rect 31 350 35 520
rect 445 350 449 649
rect 35 384 69 418
rect 127 384 161 390
rect 223 384 257 418
rect 319 384 353 390
rect 411 384 445 418
rect 35 452 69 486
rect 127 452 161 486
rect 223 452 257 486
rect 319 452 353 486
rect 411 452 445 486
rect 31 520 69 649
rect 127 520 161 536
rect 223 520 257 649
rect 319 520 353 536
rect 411 520 445 649
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 480 683
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 319 94 353 128
rect 127 131 161 165
rect 79 242 113 276
rect 175 242 209 276
rect 271 242 305 276
rect 367 242 401 276
rect 127 390 161 424
rect 319 390 353 424
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
<< metal1 >>
rect 0 -48 480 -17
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 480 48
rect 0 17 449 48
rect 307 82 365 94
rect 307 94 319 119
rect 353 94 365 140
rect 130 97 307 119
rect 115 119 319 122
rect 112 122 118 174
rect 170 122 307 125
rect 307 122 319 128
rect 170 125 176 174
rect 307 128 353 140
rect 115 174 173 177
rect 67 230 125 242
rect 163 230 221 242
rect 259 230 317 242
rect 355 230 413 242
rect 67 242 79 276
rect 113 242 125 288
rect 163 242 175 276
rect 209 242 221 288
rect 259 242 271 276
rect 305 242 317 288
rect 355 242 367 276
rect 401 242 413 288
rect 67 276 113 288
rect 163 276 209 288
rect 259 276 305 288
rect 355 276 401 288
rect 112 344 118 396
rect 170 344 176 393
rect 307 378 365 390
rect 307 390 319 396
rect 353 390 365 436
rect 170 393 307 396
rect 115 396 127 424
rect 161 396 307 421
rect 307 396 319 424
rect 161 421 173 436
rect 115 424 161 436
rect 307 424 353 436
rect 0 618 480 649
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 480 714
rect 0 683 449 714
<< via1 >>
rect 118 122 170 174
rect 118 344 170 396
<< metal2 >>
rect 118 116 170 122
rect 118 174 170 180
rect 130 180 158 338
rect 118 338 170 344
rect 118 396 170 402
<< labels >>
flabel locali s 79 242 113 276 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 127 390 161 424 0 FreeSans 200 0 0 0 Y
port 2 nsew signal output
flabel metal1 s 0 618 480 714 0 FreeSans 200 0 0 0 VPWR
port 3 nsew power bidirectional abutment
flabel metal1 s 0 -48 480 48 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
rlabel nwell s -38 284 -18 304 0 VPWR
<< properties >>
string FIXED_BBOX 0 0 480 666
string LEFclass CORE
string LEFsite ignis_core
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 480 307
string MASKHINTS_PSDM 0 307 480 666
string generator ignis.build from cdl/INV_X4.cdl, ignis/cells/INV_X4.py and tech/template.toml
<< end >>
