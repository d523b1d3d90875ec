magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 284 326 704
<< nmos >>
rect 81 63 111 213
<< pmos >>
rect 177 332 207 532
<< ndiff >>
rect 27 63 81 79
rect 111 63 169 79
rect 27 79 35 113
rect 69 79 81 213
rect 111 79 127 113
rect 161 79 169 213
rect 27 113 69 147
rect 111 113 161 147
rect 27 147 35 181
rect 111 147 127 181
rect 27 181 69 213
rect 111 181 161 213
<< pdiff >>
rect 119 332 177 350
rect 207 332 261 350
rect 119 350 127 384
rect 161 350 177 520
rect 207 350 219 384
rect 253 350 261 520
rect 119 384 161 418
rect 207 384 253 418
rect 119 418 127 452
rect 207 418 219 452
rect 119 452 161 486
rect 207 452 253 486
rect 119 486 127 520
rect 207 486 219 520
rect 119 520 177 532
rect 207 520 261 532
<< ndiffc >>
rect 35 79 69 113
rect 127 79 161 113
rect 35 147 69 181
rect 127 147 161 181
<< pdiffc >>
rect 127 350 161 384
rect 219 350 253 384
rect 127 418 161 452
rect 219 418 253 452
rect 127 486 161 520
rect 219 486 253 520
<< poly >>
rect 81 37 111 63
rect 81 213 111 235
rect 69 235 123 251
rect 165 235 209 251
rect 209 235 219 285
rect 69 251 79 285
rect 113 251 123 301
rect 165 251 175 285
rect 69 285 113 301
rect 165 285 219 301
rect 177 301 207 332
rect 177 532 207 558
<< polycont >>
rect 79 251 113 285
rect 175 251 209 285
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 288 17
rect 127 17 161 79
rect 31 63 35 181
rect 35 63 69 79
rect 35 113 69 147
rect 127 113 161 147
rect 161 168 209 202
rect 31 181 69 197
rect 127 181 161 202
rect 175 202 209 242
rect 79 235 113 242
rect 79 285 113 350
rect 175 285 209 301
rect 113 303 137 334
rect 113 334 161 350
rect 219 334 257 350
rect 79 350 127 387
rect 253 350 257 520
rect 127 384 161 418
rect 219 384 253 418
rect 127 452 161 486
rect 219 452 253 486
rect 127 520 161 649
rect 219 520 257 536
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 288 683
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 79 242 113 276
rect 175 242 209 276
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
<< metal1 >>
rect 0 -48 288 -17
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 288 48
rect 0 17 257 48
rect 67 230 125 242
rect 163 230 221 242
rect 67 242 79 276
rect 113 242 125 288
rect 163 242 175 276
rect 209 242 221 288
rect 67 276 113 288
rect 163 276 209 288
rect 0 618 288 649
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 288 714
rect 0 683 257 714
<< labels >>
flabel locali s 223 390 257 424 0 FreeSans 200 0 0 0 HI
port 1 nsew signal output
flabel locali s 31 94 65 128 0 FreeSans 200 0 0 0 LO
port 2 nsew signal output
flabel metal1 s 0 618 288 714 0 FreeSans 200 0 0 0 VPWR
port 3 nsew power bidirectional abutment
flabel metal1 s 0 -48 288 48 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
rlabel nwell s -38 284 -18 304 0 VPWR
<< properties >>
string FIXED_BBOX 0 0 288 666
string LEFclass CORE
string LEFsite ignis_core
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 288 307
string MASKHINTS_PSDM 0 307 288 666
string generator ignis.build from cdl/TIE_X1.cdl, ignis/cells/TIE_X1.py and tech/template.toml
<< end >>
