magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 284 1574 704
<< nmos >>
rect 753 51 783 213
rect 849 51 879 213
rect 1041 51 1071 213
rect 1137 51 1167 213
rect 1329 51 1359 213
rect 1425 51 1455 213
rect 81 67 111 213
rect 177 67 207 213
rect 273 67 303 213
rect 369 67 399 213
rect 465 67 495 213
rect 561 129 591 213
<< pmos >>
rect 81 332 111 615
rect 177 332 207 615
rect 273 332 303 615
rect 369 332 399 615
rect 465 332 495 615
rect 561 332 591 460
rect 753 332 783 416
rect 849 332 879 416
rect 1041 332 1071 416
rect 1137 332 1167 416
rect 1329 332 1359 416
rect 1425 332 1455 416
<< ndiff >>
rect 699 51 753 75
rect 783 51 849 75
rect 879 51 933 75
rect 987 51 1041 75
rect 1071 51 1137 75
rect 1167 51 1221 75
rect 1275 51 1329 75
rect 1359 51 1425 73
rect 1455 51 1509 75
rect 27 67 81 81
rect 111 67 177 81
rect 207 67 273 81
rect 303 67 369 81
rect 399 67 465 213
rect 495 67 546 129
rect 1359 73 1375 107
rect 1409 73 1425 213
rect 699 75 707 109
rect 741 75 753 213
rect 783 75 799 109
rect 833 75 849 213
rect 879 75 891 109
rect 925 75 933 213
rect 987 75 995 109
rect 1029 75 1041 213
rect 1071 75 1087 109
rect 1121 75 1137 213
rect 1167 75 1179 109
rect 1213 75 1221 213
rect 1275 75 1283 109
rect 1317 75 1329 213
rect 1455 75 1467 109
rect 1501 75 1509 213
rect 27 81 35 115
rect 69 81 81 213
rect 111 81 127 115
rect 161 81 177 183
rect 207 81 223 115
rect 257 81 273 183
rect 303 81 319 115
rect 353 81 369 183
rect 1359 107 1409 141
rect 699 109 741 143
rect 783 109 833 143
rect 879 109 925 143
rect 987 109 1029 143
rect 1071 109 1121 143
rect 1167 109 1213 143
rect 1275 109 1317 143
rect 1455 109 1501 143
rect 27 115 69 149
rect 111 115 161 149
rect 207 115 257 149
rect 303 115 353 149
rect 495 129 561 146
rect 591 129 637 146
rect 637 129 645 180
rect 1359 141 1375 175
rect 699 143 707 177
rect 783 143 799 177
rect 879 143 891 177
rect 987 143 995 177
rect 1071 143 1087 177
rect 1167 143 1179 177
rect 1275 143 1283 177
rect 1455 143 1467 177
rect 495 146 511 180
rect 545 146 561 213
rect 591 146 603 180
rect 27 149 35 183
rect 111 149 127 183
rect 207 149 223 183
rect 303 149 319 183
rect 1359 175 1409 213
rect 699 177 741 213
rect 783 177 833 213
rect 879 177 925 213
rect 987 177 1029 213
rect 1071 177 1121 213
rect 1167 177 1213 213
rect 1275 177 1317 213
rect 1455 177 1501 213
rect 495 180 545 213
rect 591 180 645 213
rect 27 183 69 213
rect 111 183 177 213
rect 207 183 273 213
rect 303 183 369 213
<< pdiff >>
rect 27 332 81 355
rect 111 332 177 357
rect 207 332 273 355
rect 303 332 369 355
rect 399 332 465 615
rect 495 332 561 382
rect 591 332 645 382
rect 699 332 753 360
rect 783 332 849 416
rect 879 332 933 360
rect 987 332 1041 360
rect 1071 332 1137 416
rect 1167 332 1221 360
rect 1275 332 1329 360
rect 1359 332 1425 360
rect 1455 332 1509 360
rect 27 355 35 389
rect 69 355 81 593
rect 207 355 223 389
rect 257 355 273 593
rect 303 355 319 389
rect 353 355 369 593
rect 111 357 127 391
rect 161 357 177 595
rect 699 360 707 394
rect 741 360 753 416
rect 879 360 891 394
rect 925 360 933 416
rect 987 360 995 394
rect 1029 360 1041 416
rect 1167 360 1179 394
rect 1213 360 1221 416
rect 1275 360 1283 394
rect 1317 360 1329 416
rect 1359 360 1375 394
rect 1409 360 1425 416
rect 1455 360 1467 394
rect 1501 360 1509 416
rect 495 382 511 416
rect 545 382 561 460
rect 591 382 603 416
rect 637 382 645 460
rect 27 389 69 423
rect 207 389 257 423
rect 303 389 353 423
rect 111 391 161 425
rect 699 394 741 416
rect 879 394 925 416
rect 987 394 1029 416
rect 1167 394 1213 416
rect 1275 394 1317 416
rect 1359 394 1409 416
rect 1455 394 1501 416
rect 495 416 545 460
rect 591 416 637 460
rect 27 423 35 457
rect 207 423 223 457
rect 303 423 319 457
rect 111 425 127 459
rect 27 457 69 491
rect 207 457 257 491
rect 303 457 353 491
rect 111 459 161 493
rect 495 460 546 615
rect 27 491 35 525
rect 207 491 223 525
rect 303 491 319 525
rect 111 493 127 527
rect 27 525 69 559
rect 207 525 257 559
rect 303 525 353 559
rect 111 527 161 561
rect 27 559 35 593
rect 207 559 223 593
rect 303 559 319 593
rect 111 561 127 595
rect 27 593 81 615
rect 207 593 273 615
rect 303 593 369 615
rect 111 595 177 615
<< ndiffc >>
rect 1375 73 1409 107
rect 707 75 741 109
rect 799 75 833 109
rect 891 75 925 109
rect 995 75 1029 109
rect 1087 75 1121 109
rect 1179 75 1213 109
rect 1283 75 1317 109
rect 1467 75 1501 109
rect 35 81 69 115
rect 127 81 161 115
rect 223 81 257 115
rect 319 81 353 115
rect 1375 141 1409 175
rect 707 143 741 177
rect 799 143 833 177
rect 891 143 925 177
rect 995 143 1029 177
rect 1087 143 1121 177
rect 1179 143 1213 177
rect 1283 143 1317 177
rect 1467 143 1501 177
rect 511 146 545 180
rect 603 146 637 180
rect 35 149 69 183
rect 127 149 161 183
rect 223 149 257 183
rect 319 149 353 183
<< pdiffc >>
rect 35 355 69 389
rect 223 355 257 389
rect 319 355 353 389
rect 127 357 161 391
rect 707 360 741 394
rect 891 360 925 394
rect 995 360 1029 394
rect 1179 360 1213 394
rect 1283 360 1317 394
rect 1375 360 1409 394
rect 1467 360 1501 394
rect 511 382 545 416
rect 603 382 637 416
rect 35 423 69 457
rect 223 423 257 457
rect 319 423 353 457
rect 127 425 161 459
rect 35 491 69 525
rect 223 491 257 525
rect 319 491 353 525
rect 127 493 161 527
rect 35 559 69 593
rect 223 559 257 593
rect 319 559 353 593
rect 127 561 161 595
<< poly >>
rect 753 25 783 51
rect 849 25 879 51
rect 1041 25 1071 51
rect 1137 25 1167 51
rect 1329 25 1359 51
rect 1425 25 1455 51
rect 81 41 111 67
rect 177 41 207 67
rect 273 41 303 67
rect 369 41 399 67
rect 465 41 495 67
rect 561 103 591 129
rect 81 213 111 235
rect 177 213 207 235
rect 273 213 303 235
rect 369 213 399 235
rect 465 213 495 235
rect 561 213 591 235
rect 753 213 783 235
rect 849 213 879 235
rect 1041 213 1071 235
rect 1137 213 1167 235
rect 1329 213 1359 235
rect 1425 213 1455 235
rect 69 235 123 251
rect 165 235 219 251
rect 261 235 315 251
rect 357 235 411 251
rect 453 235 507 251
rect 549 235 603 251
rect 741 235 795 251
rect 837 235 891 251
rect 1029 235 1083 251
rect 1125 235 1179 251
rect 1317 235 1371 251
rect 1413 235 1467 251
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
rect 549 251 559 285
rect 593 251 603 285
rect 741 251 751 285
rect 785 251 795 285
rect 837 251 847 285
rect 881 251 891 285
rect 1029 251 1039 285
rect 1073 251 1083 285
rect 1125 251 1135 285
rect 1169 251 1179 285
rect 1317 251 1327 285
rect 1361 251 1371 285
rect 1413 251 1423 285
rect 1457 251 1467 285
rect 69 285 123 301
rect 165 285 219 301
rect 261 285 315 301
rect 357 285 411 301
rect 453 285 507 301
rect 549 285 603 301
rect 741 285 795 301
rect 837 285 891 301
rect 1029 285 1083 301
rect 1125 285 1179 301
rect 1317 285 1371 301
rect 1413 285 1467 301
rect 81 301 111 332
rect 177 301 207 332
rect 273 301 303 332
rect 369 301 399 332
rect 465 301 495 332
rect 561 301 591 332
rect 753 301 783 332
rect 849 301 879 332
rect 1041 301 1071 332
rect 1137 301 1167 332
rect 1329 301 1359 332
rect 1425 301 1455 332
rect 753 416 783 442
rect 849 416 879 442
rect 1041 416 1071 442
rect 1137 416 1167 442
rect 1329 416 1359 442
rect 1425 416 1455 442
rect 561 460 591 486
rect 81 615 111 641
rect 177 615 207 641
rect 273 615 303 641
rect 369 615 399 641
rect 465 615 495 641
<< polycont >>
rect 79 251 113 285
rect 175 251 209 285
rect 271 251 305 285
rect 367 251 401 285
rect 463 251 497 285
rect 559 251 593 285
rect 751 251 785 285
rect 847 251 881 285
rect 1039 251 1073 285
rect 1135 251 1169 285
rect 1327 251 1361 285
rect 1423 251 1457 285
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1471 17
rect 1505 -17 1536 17
rect 127 17 161 81
rect 511 17 545 146
rect 1375 17 1409 73
rect 703 59 707 94
rect 707 59 741 75
rect 799 59 833 75
rect 891 59 925 75
rect 925 59 929 131
rect 991 59 995 131
rect 995 59 1029 75
rect 1087 59 1121 75
rect 1179 59 1213 75
rect 1213 59 1217 94
rect 1279 59 1283 94
rect 1283 59 1317 75
rect 1467 59 1501 75
rect 1501 59 1505 131
rect 31 65 35 94
rect 35 65 69 81
rect 223 65 257 81
rect 319 65 353 81
rect 1375 107 1409 141
rect 737 109 741 143
rect 891 109 895 143
rect 895 109 925 131
rect 995 109 1025 131
rect 1025 109 1029 143
rect 1179 109 1183 143
rect 1313 109 1317 143
rect 1467 109 1471 143
rect 1471 109 1501 131
rect 65 115 69 149
rect 127 115 161 149
rect 31 128 35 199
rect 35 128 65 149
rect 223 128 257 149
rect 319 128 353 149
rect 703 128 737 143
rect 799 128 833 143
rect 1087 128 1121 143
rect 1183 128 1217 143
rect 1279 128 1313 143
rect 603 130 641 131
rect 603 131 607 146
rect 703 143 707 193
rect 1213 143 1217 193
rect 1279 143 1283 193
rect 637 165 641 196
rect 925 165 929 193
rect 991 165 995 193
rect 1501 165 1505 193
rect 1375 175 1409 191
rect 707 177 741 193
rect 799 177 833 193
rect 891 177 925 193
rect 995 177 1029 193
rect 1087 177 1121 193
rect 1179 177 1213 193
rect 1283 177 1317 193
rect 1467 177 1501 193
rect 511 180 545 196
rect 603 180 637 196
rect 35 183 69 199
rect 127 183 161 199
rect 223 183 257 199
rect 319 183 353 199
rect 79 235 113 242
rect 175 235 209 242
rect 271 235 305 242
rect 367 235 401 242
rect 463 235 497 242
rect 559 235 593 242
rect 751 235 785 242
rect 847 235 881 242
rect 1039 235 1073 242
rect 1135 235 1169 242
rect 1327 235 1361 242
rect 1423 235 1457 242
rect 943 242 977 279
rect 977 242 1039 276
rect 1231 242 1265 279
rect 1265 242 1327 276
rect 79 285 113 301
rect 175 285 209 301
rect 271 285 305 301
rect 367 285 401 301
rect 463 285 497 301
rect 559 285 593 301
rect 751 285 785 301
rect 847 285 881 301
rect 1039 285 1073 301
rect 1135 285 1169 301
rect 1327 285 1361 301
rect 1423 285 1457 301
rect 31 339 69 355
rect 223 339 257 355
rect 319 339 353 355
rect 127 341 161 357
rect 703 344 707 394
rect 707 344 741 360
rect 891 344 925 360
rect 925 344 929 390
rect 991 344 1029 360
rect 1179 344 1217 360
rect 1279 344 1283 390
rect 1283 344 1317 360
rect 1375 344 1409 360
rect 1467 344 1501 360
rect 1501 344 1505 390
rect 1029 353 1087 387
rect 31 355 35 525
rect 991 360 995 410
rect 1213 360 1217 649
rect 511 366 545 382
rect 603 366 637 382
rect 637 366 641 390
rect 35 389 69 423
rect 223 389 257 423
rect 319 389 353 390
rect 127 391 161 425
rect 703 394 741 649
rect 891 394 895 410
rect 995 394 1029 410
rect 1179 394 1213 649
rect 1313 394 1317 410
rect 1375 394 1409 649
rect 1467 394 1471 410
rect 511 416 545 649
rect 603 416 607 432
rect 415 424 449 464
rect 607 424 641 538
rect 35 457 69 491
rect 223 457 257 491
rect 319 457 353 491
rect 127 459 161 493
rect 1039 464 1087 498
rect 1039 498 1073 609
rect 31 525 65 538
rect 65 525 69 559
rect 223 525 257 538
rect 319 525 353 559
rect 127 527 161 561
rect 31 572 35 609
rect 799 572 833 575
rect 799 575 1039 609
rect 35 593 69 609
rect 223 593 257 609
rect 319 593 353 609
rect 127 595 161 649
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 929 649 991 683
rect 1025 649 1087 683
rect 1121 649 1183 683
rect 1217 649 1279 683
rect 1313 649 1375 683
rect 1409 649 1471 683
rect 1505 649 1536 683
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 799 -17 833 17
rect 895 -17 929 17
rect 991 -17 1025 17
rect 1087 -17 1121 17
rect 1183 -17 1217 17
rect 1279 -17 1313 17
rect 1375 -17 1409 17
rect 1471 -17 1505 17
rect 31 94 65 128
rect 223 94 257 128
rect 319 94 353 128
rect 703 94 737 128
rect 799 94 833 128
rect 1087 94 1121 128
rect 1183 94 1217 128
rect 1279 94 1313 128
rect 607 131 641 165
rect 895 131 929 165
rect 991 131 1025 165
rect 1471 131 1505 165
rect 79 242 113 276
rect 175 242 209 276
rect 271 242 305 276
rect 367 242 401 276
rect 463 242 497 276
rect 559 242 593 276
rect 751 242 785 276
rect 847 242 881 276
rect 1039 242 1073 276
rect 1135 242 1169 276
rect 1327 242 1361 276
rect 1423 242 1457 276
rect 943 279 977 313
rect 1231 279 1265 313
rect 1087 353 1121 387
rect 319 390 353 424
rect 415 390 449 424
rect 607 390 641 424
rect 895 390 929 424
rect 1279 390 1313 424
rect 1471 390 1505 424
rect 415 464 449 498
rect 1087 464 1121 498
rect 31 538 65 572
rect 223 538 257 572
rect 607 538 641 572
rect 799 538 833 572
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 511 649 545 683
rect 607 649 641 683
rect 703 649 737 683
rect 799 649 833 683
rect 895 649 929 683
rect 991 649 1025 683
rect 1087 649 1121 683
rect 1183 649 1217 683
rect 1279 649 1313 683
rect 1375 649 1409 683
rect 1471 649 1505 683
<< metal1 >>
rect 0 -48 1536 -17
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1471 17
rect 1505 -17 1536 48
rect 0 17 1505 48
rect 19 82 65 94
rect 65 82 77 97
rect 211 82 269 94
rect 307 82 365 85
rect 691 82 749 85
rect 787 82 845 85
rect 1075 82 1133 85
rect 1171 82 1229 85
rect 1267 82 1325 85
rect 304 85 310 137
rect 362 85 368 137
rect 496 85 502 137
rect 554 85 560 137
rect 688 85 694 137
rect 746 85 752 137
rect 784 85 790 137
rect 842 85 848 137
rect 1072 85 1078 137
rect 1130 85 1136 137
rect 1168 85 1174 137
rect 1226 85 1232 137
rect 1264 85 1270 137
rect 1322 85 1328 137
rect 19 94 31 128
rect 211 94 223 128
rect 257 94 269 140
rect 65 97 211 125
rect 595 119 653 131
rect 883 119 929 131
rect 929 119 941 165
rect 979 119 1037 131
rect 1459 119 1517 122
rect 1456 122 1462 174
rect 1514 122 1520 174
rect 65 125 77 140
rect 19 128 65 140
rect 211 128 257 140
rect 595 131 607 165
rect 641 131 653 199
rect 883 131 895 165
rect 979 131 991 165
rect 1025 131 1037 165
rect 307 137 365 140
rect 514 137 542 199
rect 691 137 749 140
rect 787 137 845 140
rect 1075 137 1133 140
rect 1171 137 1229 140
rect 1267 137 1325 140
rect 595 165 641 177
rect 883 165 941 177
rect 979 165 1037 171
rect 178 171 514 199
rect 653 171 686 199
rect 754 171 782 230
rect 782 171 883 177
rect 979 171 1456 174
rect 979 174 1517 177
rect 610 177 641 199
rect 782 177 926 199
rect 994 177 1502 199
rect 178 199 206 230
rect 370 199 398 230
rect 658 199 686 350
rect 1138 199 1166 230
rect 67 230 125 242
rect 163 230 221 242
rect 259 230 317 233
rect 355 230 413 242
rect 451 230 509 242
rect 547 230 605 233
rect 739 230 797 242
rect 835 230 893 233
rect 1027 230 1085 242
rect 1123 230 1181 242
rect 1315 230 1373 242
rect 1411 230 1469 242
rect 256 233 262 285
rect 314 233 320 285
rect 544 233 550 285
rect 602 233 608 285
rect 832 233 838 285
rect 890 233 896 285
rect 67 242 79 276
rect 113 242 125 288
rect 163 242 175 276
rect 209 242 221 288
rect 355 242 367 276
rect 401 242 413 288
rect 451 242 463 276
rect 497 242 509 288
rect 739 242 751 276
rect 785 242 797 288
rect 1027 242 1039 276
rect 1073 242 1085 288
rect 1123 242 1135 276
rect 1169 242 1181 288
rect 1315 242 1327 276
rect 1361 242 1373 288
rect 1411 242 1423 276
rect 1457 242 1469 288
rect 931 267 989 279
rect 1219 267 1265 279
rect 1265 267 1277 313
rect 67 276 113 288
rect 163 276 209 288
rect 355 276 401 288
rect 451 276 497 288
rect 739 276 785 288
rect 1027 276 1073 288
rect 1123 276 1169 288
rect 1315 276 1361 288
rect 1411 276 1457 288
rect 931 279 943 313
rect 977 279 989 347
rect 1219 279 1231 313
rect 259 285 317 288
rect 547 285 605 288
rect 835 285 893 288
rect 82 288 110 467
rect 466 288 494 421
rect 754 288 782 495
rect 1426 288 1454 347
rect 931 313 977 325
rect 1219 313 1277 325
rect 989 319 1022 347
rect 1090 319 1219 325
rect 1378 319 1426 347
rect 946 325 977 347
rect 1090 325 1262 341
rect 1075 341 1136 344
rect 1136 341 1262 347
rect 160 344 166 396
rect 218 344 224 393
rect 1072 344 1078 396
rect 1130 344 1136 396
rect 994 347 1022 467
rect 1378 347 1406 495
rect 450 350 466 390
rect 642 350 686 378
rect 307 378 365 390
rect 403 378 450 390
rect 595 378 686 390
rect 883 378 941 381
rect 1267 378 1325 381
rect 1459 378 1517 381
rect 880 381 886 433
rect 938 381 944 433
rect 1168 381 1174 433
rect 1226 381 1232 433
rect 1264 381 1270 433
rect 1322 381 1328 433
rect 1456 381 1462 433
rect 1514 381 1520 433
rect 307 390 319 424
rect 353 390 365 436
rect 403 390 415 424
rect 449 390 466 421
rect 595 390 607 424
rect 641 390 653 436
rect 653 390 686 421
rect 218 393 307 421
rect 178 396 218 421
rect 1075 396 1133 399
rect 449 421 461 467
rect 307 424 353 436
rect 403 424 449 464
rect 595 424 641 436
rect 883 433 941 436
rect 1186 433 1214 495
rect 1267 433 1325 436
rect 1459 433 1517 436
rect 898 436 926 541
rect 1075 452 1121 464
rect 1121 452 1133 467
rect 403 464 415 498
rect 1075 464 1087 498
rect 82 467 403 495
rect 449 467 461 510
rect 461 467 754 495
rect 994 467 1075 495
rect 1121 467 1133 510
rect 1133 467 1186 495
rect 1282 467 1378 495
rect 1282 495 1310 569
rect 403 498 449 510
rect 1075 498 1121 510
rect 19 526 65 538
rect 65 526 77 541
rect 211 526 269 538
rect 595 526 641 538
rect 641 526 653 541
rect 787 526 845 538
rect 19 538 31 572
rect 211 538 223 572
rect 257 538 269 584
rect 595 538 607 572
rect 787 538 799 572
rect 833 538 845 584
rect 65 541 211 569
rect 641 541 787 569
rect 898 541 1282 569
rect 65 569 77 584
rect 641 569 653 584
rect 19 572 65 584
rect 211 572 257 584
rect 595 572 641 584
rect 787 572 833 584
rect 0 618 1536 649
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 929 649 991 683
rect 1025 649 1087 683
rect 1121 649 1183 683
rect 1217 649 1279 683
rect 1313 649 1375 683
rect 1409 649 1471 683
rect 1505 649 1536 714
rect 0 683 1505 714
<< via1 >>
rect 310 85 362 137
rect 502 85 554 137
rect 694 85 746 137
rect 790 85 842 137
rect 1078 85 1130 137
rect 1174 85 1226 137
rect 1270 85 1322 137
rect 1462 122 1514 174
rect 262 233 314 285
rect 550 233 602 285
rect 838 233 890 285
rect 166 344 218 396
rect 1078 344 1130 396
rect 886 381 938 433
rect 1174 381 1226 433
rect 1270 381 1322 433
rect 1462 381 1514 433
<< metal2 >>
rect 310 79 362 85
rect 502 79 554 85
rect 694 79 746 85
rect 790 79 842 85
rect 1078 79 1130 85
rect 1174 79 1226 85
rect 1270 79 1322 85
rect 178 97 310 125
rect 554 97 694 125
rect 842 97 926 125
rect 1462 116 1514 122
rect 178 125 206 338
rect 898 125 926 199
rect 310 137 362 143
rect 502 137 554 143
rect 694 137 746 143
rect 790 137 842 143
rect 1078 137 1130 143
rect 1174 137 1226 143
rect 1270 137 1322 143
rect 706 143 734 199
rect 1090 143 1118 338
rect 1186 143 1214 375
rect 1282 143 1310 375
rect 734 171 802 199
rect 802 171 830 273
rect 926 171 974 199
rect 1462 174 1514 180
rect 1474 180 1502 375
rect 946 199 974 319
rect 830 200 838 273
rect 838 200 848 227
rect 262 227 314 233
rect 550 227 602 233
rect 838 227 890 233
rect 314 245 550 273
rect 262 285 314 291
rect 550 285 602 291
rect 838 285 890 291
rect 898 319 926 375
rect 926 319 974 347
rect 166 338 218 344
rect 1078 338 1130 344
rect 886 375 938 381
rect 1174 375 1226 381
rect 1270 375 1322 381
rect 1462 375 1514 381
rect 166 396 218 402
rect 1078 396 1130 402
rect 886 433 938 439
rect 1174 433 1226 439
rect 1270 433 1322 439
rect 1462 433 1514 439
<< labels >>
flabel locali s 79 242 113 276 0 FreeSans 200 0 0 0 A_N
port 1 nsew signal input
flabel locali s 175 242 209 276 0 FreeSans 200 0 0 0 B_N
port 2 nsew signal input
flabel locali s 271 242 305 276 0 FreeSans 200 0 0 0 CI_N
port 3 nsew signal input
flabel locali s 319 94 353 128 0 FreeSans 200 0 0 0 CO
port 4 nsew signal output
flabel locali s 1279 94 1313 128 0 FreeSans 200 0 0 0 S
port 5 nsew signal output
flabel metal1 s 0 618 1536 714 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel metal1 s 0 -48 1536 48 0 FreeSans 200 0 0 0 VGND
port 7 nsew ground bidirectional abutment
rlabel nwell s -38 284 -18 304 0 VPWR
<< properties >>
string FIXED_BBOX 0 0 1536 666
string LEFclass CORE
string LEFsite ignis_core
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 1536 307
string MASKHINTS_PSDM 0 307 1536 666
string generator ignis.build from cdl/FAHN_X1.cdl, ignis/cells/FAHN_X1.py and tech/template.toml
<< end >>
