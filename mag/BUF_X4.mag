magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 284 614 704
<< nmos >>
rect 81 83 111 213
rect 177 83 207 213
rect 273 83 303 213
rect 369 83 399 213
rect 465 83 495 213
<< pmos >>
rect 81 332 111 532
rect 177 332 207 532
rect 273 332 303 532
rect 369 332 399 532
rect 465 332 495 532
<< ndiff >>
rect 27 83 69 123
rect 69 83 81 157
rect 111 83 161 123
rect 161 83 177 157
rect 207 83 257 123
rect 257 83 273 157
rect 303 83 353 123
rect 353 83 369 157
rect 399 83 449 123
rect 449 83 465 157
rect 495 83 541 123
rect 541 83 549 157
rect 27 123 35 157
rect 111 123 127 157
rect 207 123 223 157
rect 303 123 319 157
rect 399 123 415 157
rect 495 123 507 157
rect 27 157 81 213
rect 111 157 177 213
rect 207 157 273 213
rect 303 157 369 213
rect 399 157 465 213
rect 495 157 549 213
<< pdiff >>
rect 27 332 81 350
rect 111 332 177 350
rect 207 332 273 350
rect 303 332 369 350
rect 399 332 465 350
rect 495 332 549 350
rect 27 350 35 384
rect 69 350 81 520
rect 111 350 127 384
rect 161 350 177 520
rect 207 350 223 384
rect 257 350 273 520
rect 303 350 319 384
rect 353 350 369 520
rect 399 350 415 384
rect 449 350 465 520
rect 495 350 507 384
rect 541 350 549 520
rect 27 384 69 418
rect 111 384 161 418
rect 207 384 257 418
rect 303 384 353 418
rect 399 384 449 418
rect 495 384 541 418
rect 27 418 35 452
rect 111 418 127 452
rect 207 418 223 452
rect 303 418 319 452
rect 399 418 415 452
rect 495 418 507 452
rect 27 452 69 486
rect 111 452 161 486
rect 207 452 257 486
rect 303 452 353 486
rect 399 452 449 486
rect 495 452 541 486
rect 27 486 35 520
rect 111 486 127 520
rect 207 486 223 520
rect 303 486 319 520
rect 399 486 415 520
rect 495 486 507 520
rect 27 520 81 532
rect 111 520 177 532
rect 207 520 273 532
rect 303 520 369 532
rect 399 520 465 532
rect 495 520 549 532
<< ndiffc >>
rect 35 123 69 157
rect 127 123 161 157
rect 223 123 257 157
rect 319 123 353 157
rect 415 123 449 157
rect 507 123 541 157
<< pdiffc >>
rect 35 350 69 384
rect 127 350 161 384
rect 223 350 257 384
rect 319 350 353 384
rect 415 350 449 384
rect 507 350 541 384
rect 35 418 69 452
rect 127 418 161 452
rect 223 418 257 452
rect 319 418 353 452
rect 415 418 449 452
rect 507 418 541 452
rect 35 486 69 520
rect 127 486 161 520
rect 223 486 257 520
rect 319 486 353 520
rect 415 486 449 520
rect 507 486 541 520
<< poly >>
rect 81 57 111 83
rect 177 57 207 83
rect 273 57 303 83
rect 369 57 399 83
rect 465 57 495 83
rect 81 213 111 235
rect 177 213 207 235
rect 273 213 303 235
rect 369 213 399 235
rect 465 213 495 235
rect 69 235 123 251
rect 165 235 219 251
rect 261 235 315 251
rect 357 235 411 251
rect 453 235 507 251
rect 69 251 79 285
rect 113 251 123 285
rect 165 251 175 285
rect 209 251 219 285
rect 261 251 271 285
rect 305 251 315 285
rect 357 251 367 285
rect 401 251 411 285
rect 453 251 463 285
rect 497 251 507 285
rect 69 285 123 301
rect 165 285 219 301
rect 261 285 315 301
rect 357 285 411 301
rect 453 285 507 301
rect 81 301 111 332
rect 177 301 207 332
rect 273 301 303 332
rect 369 301 399 332
rect 465 301 495 332
rect 81 532 111 558
rect 177 532 207 558
rect 273 532 303 558
rect 369 532 399 558
rect 465 532 495 558
<< polycont >>
rect 79 251 113 285
rect 175 251 209 285
rect 271 251 305 285
rect 367 251 401 285
rect 463 251 497 285
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 576 17
rect 127 17 161 123
rect 319 17 353 123
rect 507 17 545 123
rect 65 107 69 123
rect 541 123 545 173
rect 31 128 35 173
rect 35 157 69 173
rect 127 157 161 173
rect 223 157 257 173
rect 319 157 353 173
rect 415 157 449 173
rect 507 157 541 173
rect 79 235 113 251
rect 175 235 209 242
rect 271 235 305 242
rect 367 235 401 242
rect 463 235 497 242
rect 79 285 113 301
rect 175 285 209 301
rect 271 285 305 301
rect 367 285 401 301
rect 463 285 497 301
rect 31 334 35 384
rect 35 334 69 350
rect 127 334 161 350
rect 223 334 257 350
rect 319 334 353 350
rect 415 334 449 350
rect 507 334 545 350
rect 541 350 545 649
rect 31 384 65 390
rect 65 384 69 418
rect 127 384 161 418
rect 223 384 257 390
rect 319 384 353 418
rect 415 384 449 418
rect 507 384 541 418
rect 31 424 35 536
rect 35 452 69 486
rect 127 452 161 486
rect 223 452 257 486
rect 319 452 353 486
rect 415 452 449 486
rect 507 452 541 486
rect 35 520 69 536
rect 127 520 161 649
rect 319 520 353 649
rect 507 520 541 649
rect 223 535 257 536
rect 415 535 449 536
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 576 683
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 31 94 65 128
rect 223 94 257 128
rect 415 94 449 128
rect 175 242 209 276
rect 271 242 305 276
rect 367 242 401 276
rect 463 242 497 276
rect 31 390 65 424
rect 223 390 257 424
rect 223 501 257 535
rect 415 501 449 535
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 511 649 545 683
<< metal1 >>
rect 0 -48 576 -17
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 576 48
rect 0 17 545 48
rect 19 82 65 94
rect 65 82 77 125
rect 211 82 257 94
rect 257 82 269 97
rect 403 82 461 94
rect 19 94 31 128
rect 211 94 223 128
rect 403 94 415 128
rect 449 94 461 140
rect 77 97 130 125
rect 130 97 158 171
rect 257 97 362 122
rect 362 97 403 125
rect 257 122 310 125
rect 65 125 77 140
rect 257 125 269 140
rect 304 125 310 174
rect 362 125 368 174
rect 19 128 65 140
rect 211 128 257 140
rect 403 128 449 140
rect 130 171 206 199
rect 178 199 206 230
rect 163 230 209 242
rect 209 230 221 245
rect 259 230 305 242
rect 305 230 317 245
rect 355 230 401 242
rect 401 230 413 245
rect 451 230 509 242
rect 163 242 175 276
rect 259 242 271 276
rect 355 242 367 276
rect 451 242 463 276
rect 497 242 509 288
rect 209 245 259 273
rect 305 245 355 273
rect 401 245 451 273
rect 209 273 221 288
rect 305 273 317 288
rect 401 273 413 288
rect 163 276 209 288
rect 259 276 305 288
rect 355 276 401 288
rect 451 276 497 288
rect 178 288 206 347
rect 130 319 178 347
rect 304 344 310 421
rect 362 344 368 396
rect 130 347 158 421
rect 19 378 65 390
rect 65 378 77 393
rect 211 378 257 390
rect 257 378 269 393
rect 19 390 31 424
rect 211 390 223 424
rect 65 393 77 436
rect 77 393 130 421
rect 257 393 269 436
rect 269 393 304 421
rect 310 396 350 421
rect 19 424 65 436
rect 211 424 257 436
rect 211 489 269 501
rect 403 489 449 501
rect 449 489 461 535
rect 211 501 223 535
rect 257 501 269 535
rect 403 501 415 535
rect 211 535 269 541
rect 403 535 461 547
rect 211 541 403 547
rect 226 547 446 569
rect 0 618 576 649
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 576 714
rect 0 683 545 714
<< via1 >>
rect 310 122 362 174
rect 310 344 362 396
<< metal2 >>
rect 310 116 362 122
rect 310 174 362 180
rect 322 180 350 338
rect 310 338 362 344
rect 310 396 362 402
<< labels >>
flabel locali s 79 242 113 276 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 223 390 257 424 0 FreeSans 200 0 0 0 X
port 2 nsew signal output
flabel metal1 s 0 618 576 714 0 FreeSans 200 0 0 0 VPWR
port 3 nsew power bidirectional abutment
flabel metal1 s 0 -48 576 48 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
rlabel nwell s -38 284 -18 304 0 VPWR
<< properties >>
string FIXED_BBOX 0 0 576 666
string LEFclass CORE
string LEFsite ignis_core
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 576 307
string MASKHINTS_PSDM 0 307 576 666
string generator ignis.build from cdl/BUF_X4.cdl, ignis/cells/BUF_X4.py and tech/template.toml
<< end >>
