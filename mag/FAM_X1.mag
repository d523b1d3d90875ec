magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 284 1670 704
<< nmos >>
rect 273 67 303 213
rect 369 67 399 213
rect 465 67 495 213
rect 561 67 591 213
rect 657 67 687 213
rect 849 83 879 213
rect 81 103 111 213
rect 945 129 975 213
rect 1041 129 1071 213
rect 1137 129 1167 213
rect 1233 129 1263 213
rect 1329 129 1359 213
rect 1425 129 1455 213
rect 1521 129 1551 213
<< pmos >>
rect 81 332 111 532
rect 273 332 303 615
rect 369 332 399 615
rect 465 332 495 615
rect 561 332 591 615
rect 657 332 687 615
rect 849 332 879 532
rect 945 332 975 472
rect 1041 332 1071 472
rect 1137 332 1167 472
rect 1233 332 1263 472
rect 1329 332 1359 472
rect 1425 332 1455 472
rect 1521 332 1551 472
<< ndiff >>
rect 219 67 273 81
rect 303 67 369 81
rect 399 67 465 81
rect 495 67 561 81
rect 591 67 657 213
rect 687 67 741 81
rect 219 81 227 115
rect 261 81 273 213
rect 303 81 319 115
rect 353 81 369 183
rect 399 81 415 115
rect 449 81 465 183
rect 495 81 511 115
rect 545 81 561 183
rect 687 81 699 115
rect 733 81 741 213
rect 795 83 837 123
rect 837 83 849 157
rect 879 83 930 129
rect 27 103 69 133
rect 69 103 81 167
rect 111 103 157 133
rect 157 103 165 167
rect 219 115 261 149
rect 303 115 353 149
rect 399 115 449 149
rect 495 115 545 149
rect 687 115 733 149
rect 795 123 803 157
rect 879 129 945 146
rect 975 129 1041 213
rect 1071 129 1137 213
rect 1167 129 1217 146
rect 1217 129 1233 180
rect 1263 129 1313 146
rect 1313 129 1329 180
rect 1359 129 1409 146
rect 1409 129 1425 180
rect 1455 129 1505 146
rect 1505 129 1521 180
rect 1551 129 1597 146
rect 1597 129 1605 180
rect 27 133 35 167
rect 111 133 123 167
rect 879 146 895 180
rect 929 146 945 213
rect 1167 146 1183 180
rect 1263 146 1279 180
rect 1359 146 1375 180
rect 1455 146 1471 180
rect 1551 146 1563 180
rect 219 149 227 183
rect 303 149 319 183
rect 399 149 415 183
rect 495 149 511 183
rect 687 149 699 183
rect 795 157 849 213
rect 27 167 81 213
rect 111 167 165 213
rect 879 180 929 213
rect 1167 180 1233 213
rect 1263 180 1329 213
rect 1359 180 1425 213
rect 1455 180 1521 213
rect 1551 180 1605 213
rect 219 183 261 213
rect 303 183 369 213
rect 399 183 465 213
rect 495 183 561 213
rect 687 183 733 213
<< pdiff >>
rect 27 332 81 350
rect 111 332 165 350
rect 219 332 273 355
rect 303 332 369 357
rect 399 332 465 355
rect 495 332 561 355
rect 591 332 657 615
rect 687 332 741 357
rect 795 332 849 350
rect 879 332 945 354
rect 975 332 1041 472
rect 1071 332 1137 472
rect 1167 332 1233 354
rect 1263 332 1329 354
rect 1359 332 1425 354
rect 1455 332 1521 354
rect 1551 332 1605 354
rect 27 350 35 384
rect 69 350 81 520
rect 111 350 123 384
rect 157 350 165 520
rect 795 350 803 384
rect 837 350 849 520
rect 879 354 895 388
rect 929 354 945 456
rect 1167 354 1183 388
rect 1217 354 1233 456
rect 1263 354 1279 388
rect 1313 354 1329 456
rect 1359 354 1375 388
rect 1409 354 1425 456
rect 1455 354 1471 388
rect 1505 354 1521 456
rect 1551 354 1563 388
rect 1597 354 1605 456
rect 219 355 227 389
rect 261 355 273 593
rect 399 355 415 389
rect 449 355 465 593
rect 495 355 511 389
rect 545 355 561 593
rect 303 357 319 391
rect 353 357 369 595
rect 687 357 699 391
rect 733 357 741 595
rect 27 384 69 418
rect 111 384 157 418
rect 795 384 837 418
rect 879 388 929 422
rect 1167 388 1217 422
rect 1263 388 1313 422
rect 1359 388 1409 422
rect 1455 388 1505 422
rect 1551 388 1597 422
rect 219 389 261 423
rect 399 389 449 423
rect 495 389 545 423
rect 303 391 353 425
rect 687 391 733 425
rect 27 418 35 452
rect 111 418 123 452
rect 795 418 803 452
rect 879 422 895 456
rect 1167 422 1183 456
rect 1263 422 1279 456
rect 1359 422 1375 456
rect 1455 422 1471 456
rect 1551 422 1563 456
rect 219 423 227 457
rect 399 423 415 457
rect 495 423 511 457
rect 303 425 319 459
rect 687 425 699 459
rect 27 452 69 486
rect 111 452 157 486
rect 795 452 837 486
rect 879 456 945 472
rect 1167 456 1233 472
rect 1263 456 1329 472
rect 1359 456 1425 472
rect 1455 456 1521 472
rect 1551 456 1605 472
rect 219 457 261 491
rect 399 457 449 491
rect 495 457 545 491
rect 303 459 353 493
rect 687 459 733 493
rect 879 472 930 532
rect 27 486 35 520
rect 111 486 123 520
rect 795 486 803 520
rect 219 491 227 525
rect 399 491 415 525
rect 495 491 511 525
rect 303 493 319 527
rect 687 493 699 527
rect 27 520 81 532
rect 111 520 165 532
rect 795 520 849 532
rect 219 525 261 559
rect 399 525 449 559
rect 495 525 545 559
rect 303 527 353 561
rect 687 527 733 561
rect 219 559 227 593
rect 399 559 415 593
rect 495 559 511 593
rect 303 561 319 595
rect 687 561 699 595
rect 219 593 273 615
rect 399 593 465 615
rect 495 593 561 615
rect 303 595 369 615
rect 687 595 741 615
<< ndiffc >>
rect 227 81 261 115
rect 319 81 353 115
rect 415 81 449 115
rect 511 81 545 115
rect 699 81 733 115
rect 803 123 837 157
rect 35 133 69 167
rect 123 133 157 167
rect 895 146 929 180
rect 1183 146 1217 180
rect 1279 146 1313 180
rect 1375 146 1409 180
rect 1471 146 1505 180
rect 1563 146 1597 180
rect 227 149 261 183
rect 319 149 353 183
rect 415 149 449 183
rect 511 149 545 183
rect 699 149 733 183
<< pdiffc >>
rect 35 350 69 384
rect 123 350 157 384
rect 803 350 837 384
rect 895 354 929 388
rect 1183 354 1217 388
rect 1279 354 1313 388
rect 1375 354 1409 388
rect 1471 354 1505 388
rect 1563 354 1597 388
rect 227 355 261 389
rect 415 355 449 389
rect 511 355 545 389
rect 319 357 353 391
rect 699 357 733 391
rect 35 418 69 452
rect 123 418 157 452
rect 803 418 837 452
rect 895 422 929 456
rect 1183 422 1217 456
rect 1279 422 1313 456
rect 1375 422 1409 456
rect 1471 422 1505 456
rect 1563 422 1597 456
rect 227 423 261 457
rect 415 423 449 457
rect 511 423 545 457
rect 319 425 353 459
rect 699 425 733 459
rect 35 486 69 520
rect 123 486 157 520
rect 803 486 837 520
rect 227 491 261 525
rect 415 491 449 525
rect 511 491 545 525
rect 319 493 353 527
rect 699 493 733 527
rect 227 559 261 593
rect 415 559 449 593
rect 511 559 545 593
rect 319 561 353 595
rect 699 561 733 595
<< poly >>
rect 273 41 303 67
rect 369 41 399 67
rect 465 41 495 67
rect 561 41 591 67
rect 657 41 687 67
rect 849 57 879 83
rect 81 77 111 103
rect 945 103 975 129
rect 1041 103 1071 129
rect 1137 103 1167 129
rect 1233 103 1263 129
rect 1329 103 1359 129
rect 1425 103 1455 129
rect 1521 103 1551 129
rect 81 213 111 235
rect 273 213 303 235
rect 369 213 399 235
rect 465 213 495 235
rect 561 213 591 235
rect 657 213 687 235
rect 849 213 879 235
rect 945 213 975 235
rect 1041 213 1071 235
rect 1137 213 1167 235
rect 1233 213 1263 235
rect 1329 213 1359 235
rect 1425 213 1455 235
rect 1521 213 1551 235
rect 69 235 123 251
rect 261 235 315 251
rect 357 235 411 251
rect 453 235 507 251
rect 549 235 603 251
rect 645 235 699 251
rect 837 235 891 251
rect 933 235 987 251
rect 1029 235 1083 251
rect 1125 235 1179 251
rect 1221 235 1275 251
rect 1317 235 1371 251
rect 1413 235 1467 251
rect 1509 235 1563 251
rect 69 251 79 285
rect 113 251 123 285
rect 261 251 271 285
rect 305 251 315 285
rect 357 251 367 285
rect 401 251 411 285
rect 453 251 463 285
rect 497 251 507 285
rect 549 251 559 285
rect 593 251 603 285
rect 645 251 655 285
rect 689 251 699 285
rect 837 251 847 285
rect 881 251 891 285
rect 933 251 943 285
rect 977 251 987 285
rect 1029 251 1039 285
rect 1073 251 1083 285
rect 1125 251 1135 285
rect 1169 251 1179 285
rect 1221 251 1231 285
rect 1265 251 1275 285
rect 1317 251 1327 285
rect 1361 251 1371 285
rect 1413 251 1423 285
rect 1457 251 1467 285
rect 1509 251 1519 285
rect 1553 251 1563 285
rect 69 285 123 301
rect 261 285 315 301
rect 357 285 411 301
rect 453 285 507 301
rect 549 285 603 301
rect 645 285 699 301
rect 837 285 891 301
rect 933 285 987 301
rect 1029 285 1083 301
rect 1125 285 1179 301
rect 1221 285 1275 301
rect 1317 285 1371 301
rect 1413 285 1467 301
rect 1509 285 1563 301
rect 81 301 111 332
rect 273 301 303 332
rect 369 301 399 332
rect 465 301 495 332
rect 561 301 591 332
rect 657 301 687 332
rect 849 301 879 332
rect 945 301 975 332
rect 1041 301 1071 332
rect 1137 301 1167 332
rect 1233 301 1263 332
rect 1329 301 1359 332
rect 1425 301 1455 332
rect 1521 301 1551 332
rect 945 472 975 498
rect 1041 472 1071 498
rect 1137 472 1167 498
rect 1233 472 1263 498
rect 1329 472 1359 498
rect 1425 472 1455 498
rect 1521 472 1551 498
rect 81 532 111 558
rect 849 532 879 558
rect 273 615 303 641
rect 369 615 399 641
rect 465 615 495 641
rect 561 615 591 641
rect 657 615 687 641
<< polycont >>
rect 79 251 113 285
rect 271 251 305 285
rect 367 251 401 285
rect 463 251 497 285
rect 559 251 593 285
rect 655 251 689 285
rect 847 251 881 285
rect 943 251 977 285
rect 1039 251 1073 285
rect 1135 251 1169 285
rect 1231 251 1265 285
rect 1327 251 1361 285
rect 1423 251 1457 285
rect 1519 251 1553 285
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
rect 1505 -17 1567 17
rect 1601 -17 1632 17
rect 31 17 35 167
rect 35 17 69 133
rect 319 17 353 81
rect 699 17 737 81
rect 895 17 929 146
rect 1375 17 1409 146
rect 1563 17 1601 146
rect 223 65 227 94
rect 227 65 261 81
rect 415 65 449 81
rect 511 65 545 81
rect 733 81 737 199
rect 799 107 803 131
rect 803 107 837 123
rect 257 115 261 149
rect 319 115 353 149
rect 699 115 733 149
rect 123 117 127 133
rect 127 117 161 131
rect 223 128 227 199
rect 227 128 257 149
rect 415 128 449 149
rect 511 128 545 149
rect 991 128 1025 202
rect 1183 128 1217 146
rect 1279 128 1313 146
rect 1471 130 1505 131
rect 1597 146 1601 196
rect 833 157 837 173
rect 157 165 161 183
rect 799 165 833 173
rect 31 167 69 183
rect 123 167 157 183
rect 1025 168 1073 202
rect 895 180 929 196
rect 1183 180 1217 196
rect 1279 180 1313 196
rect 1375 180 1409 196
rect 1471 180 1505 196
rect 1563 180 1597 196
rect 227 183 261 199
rect 319 183 353 199
rect 415 183 449 199
rect 511 183 545 199
rect 699 183 733 199
rect 1039 202 1073 242
rect 79 235 113 242
rect 271 235 305 242
rect 367 235 401 242
rect 463 235 497 242
rect 559 235 593 242
rect 655 235 689 242
rect 847 235 881 242
rect 943 235 977 242
rect 1135 235 1169 242
rect 1231 235 1265 242
rect 1327 235 1361 242
rect 1423 235 1457 242
rect 1519 235 1553 242
rect 79 285 113 301
rect 271 285 305 301
rect 367 285 401 301
rect 463 285 497 301
rect 559 285 593 301
rect 655 285 689 301
rect 847 285 881 301
rect 943 285 977 301
rect 1039 285 1073 353
rect 1135 285 1169 301
rect 1231 285 1265 301
rect 1327 285 1361 301
rect 1423 285 1457 301
rect 1519 285 1553 301
rect 31 334 69 350
rect 123 334 157 350
rect 157 334 161 384
rect 799 334 803 384
rect 803 334 837 350
rect 895 338 929 354
rect 1183 338 1217 354
rect 1279 338 1313 354
rect 1375 338 1409 354
rect 1471 338 1505 354
rect 1563 338 1601 354
rect 223 339 227 457
rect 227 339 261 355
rect 415 339 449 355
rect 511 339 545 355
rect 319 341 353 357
rect 699 341 737 357
rect 31 350 35 520
rect 991 353 1073 387
rect 1597 354 1601 649
rect 733 357 737 649
rect 35 384 69 418
rect 123 384 127 418
rect 127 384 161 390
rect 799 384 833 390
rect 833 384 837 418
rect 991 387 1025 575
rect 895 388 929 422
rect 1183 388 1217 422
rect 1279 388 1313 422
rect 1375 388 1409 422
rect 1471 388 1505 422
rect 1563 388 1597 422
rect 227 389 261 423
rect 415 389 449 423
rect 511 389 545 390
rect 319 391 353 425
rect 699 391 733 425
rect 157 424 161 536
rect 799 424 803 536
rect 1121 427 1183 461
rect 35 452 69 486
rect 123 452 157 486
rect 803 452 837 486
rect 895 456 929 649
rect 1183 456 1217 472
rect 1279 456 1313 464
rect 1375 456 1409 649
rect 1471 456 1505 464
rect 1563 456 1597 649
rect 223 457 257 464
rect 257 457 261 491
rect 415 457 449 464
rect 511 457 545 491
rect 319 459 353 493
rect 699 459 733 493
rect 223 498 227 609
rect 31 520 69 649
rect 123 520 157 536
rect 803 520 837 536
rect 227 525 261 559
rect 415 525 449 559
rect 511 525 545 538
rect 319 527 353 561
rect 699 527 733 561
rect 1183 572 1217 609
rect 991 575 1183 609
rect 227 593 261 609
rect 415 593 449 609
rect 511 593 545 609
rect 319 595 353 649
rect 699 595 733 649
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
rect 1505 649 1567 683
rect 1601 649 1632 683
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
rect 1567 -17 1601 17
rect 223 94 257 128
rect 415 94 449 128
rect 511 94 545 128
rect 991 94 1025 128
rect 1183 94 1217 128
rect 1279 94 1313 128
rect 127 131 161 165
rect 799 131 833 165
rect 1471 131 1505 165
rect 79 242 113 276
rect 271 242 305 276
rect 367 242 401 276
rect 463 242 497 276
rect 559 242 593 276
rect 655 242 689 276
rect 847 242 881 276
rect 943 242 977 276
rect 1039 242 1073 276
rect 1135 242 1169 276
rect 1231 242 1265 276
rect 1327 242 1361 276
rect 1423 242 1457 276
rect 1519 242 1553 276
rect 127 390 161 424
rect 511 390 545 424
rect 799 390 833 424
rect 1087 427 1121 461
rect 223 464 257 498
rect 415 464 449 498
rect 1279 464 1313 498
rect 1471 464 1505 498
rect 511 538 545 572
rect 1183 538 1217 572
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
rect 1567 649 1601 683
<< metal1 >>
rect 0 -48 1632 -17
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
rect 1505 -17 1567 17
rect 1601 -17 1632 48
rect 0 17 1601 48
rect 211 82 257 94
rect 257 82 269 97
rect 403 82 461 94
rect 499 82 557 85
rect 979 82 1037 85
rect 1171 82 1229 85
rect 1267 82 1313 94
rect 1313 82 1325 125
rect 496 85 502 137
rect 554 85 560 137
rect 928 85 934 137
rect 986 85 1037 94
rect 1168 85 1174 137
rect 1226 85 1232 137
rect 211 94 223 128
rect 403 94 415 128
rect 449 94 461 140
rect 986 94 991 128
rect 1025 94 1037 140
rect 1267 94 1279 128
rect 257 97 403 125
rect 1325 97 1502 119
rect 115 119 173 131
rect 787 119 845 131
rect 1325 119 1459 125
rect 1459 119 1517 131
rect 257 125 269 140
rect 1313 125 1325 140
rect 211 128 257 140
rect 403 128 449 140
rect 986 128 1025 137
rect 1267 128 1313 140
rect 115 131 127 165
rect 161 131 173 171
rect 787 131 799 165
rect 833 131 845 165
rect 1459 131 1471 165
rect 1505 131 1517 177
rect 499 137 557 140
rect 979 137 1025 140
rect 1171 137 1229 140
rect 115 165 161 177
rect 787 165 845 171
rect 1459 165 1505 177
rect 161 171 206 199
rect 274 171 658 199
rect 658 171 686 230
rect 754 171 845 177
rect 946 171 1330 199
rect 1330 171 1358 230
rect 130 177 161 199
rect 754 177 830 199
rect 178 199 206 319
rect 274 199 302 230
rect 754 199 782 319
rect 946 199 974 230
rect 67 230 125 233
rect 259 230 317 242
rect 355 230 413 233
rect 451 230 509 242
rect 547 230 605 233
rect 643 230 701 233
rect 835 230 893 233
rect 931 230 989 233
rect 1027 230 1085 242
rect 1123 230 1181 233
rect 1219 230 1277 242
rect 1315 230 1373 242
rect 1411 230 1469 242
rect 1507 230 1565 233
rect 64 233 70 285
rect 122 233 128 285
rect 352 233 358 285
rect 410 233 416 285
rect 544 233 550 285
rect 602 233 608 285
rect 640 233 646 285
rect 698 233 704 285
rect 832 233 838 285
rect 890 233 896 285
rect 928 233 934 285
rect 986 233 992 285
rect 1120 233 1126 285
rect 1178 233 1184 285
rect 1504 233 1510 285
rect 1562 233 1568 285
rect 259 242 271 276
rect 305 242 317 288
rect 451 242 463 276
rect 497 242 509 288
rect 1027 242 1039 276
rect 1073 242 1085 288
rect 1219 242 1231 276
rect 1265 242 1277 288
rect 1315 242 1327 276
rect 1361 242 1373 288
rect 1411 242 1423 276
rect 1457 242 1469 276
rect 259 276 305 288
rect 451 276 497 288
rect 1027 276 1073 288
rect 1219 276 1265 288
rect 1315 276 1361 288
rect 1411 276 1469 288
rect 67 285 125 288
rect 355 285 413 288
rect 547 285 605 288
rect 643 285 701 288
rect 835 285 893 288
rect 931 285 989 288
rect 1123 285 1181 288
rect 1507 285 1565 288
rect 466 288 494 347
rect 1138 288 1166 347
rect 1234 288 1262 393
rect 1426 288 1454 347
rect 130 319 158 378
rect 158 319 206 347
rect 494 319 610 347
rect 610 319 638 393
rect 754 319 802 347
rect 802 319 830 378
rect 946 319 974 381
rect 974 319 1138 347
rect 1454 319 1502 347
rect 256 344 262 396
rect 314 344 320 393
rect 1474 347 1502 393
rect 931 353 946 381
rect 115 378 173 390
rect 499 378 557 390
rect 787 378 845 390
rect 688 381 694 433
rect 746 381 752 433
rect 880 381 886 433
rect 938 381 944 433
rect 944 381 974 421
rect 1072 381 1078 433
rect 1130 381 1136 433
rect 115 390 127 424
rect 161 390 173 436
rect 499 390 511 424
rect 545 390 557 436
rect 787 390 799 424
rect 833 390 845 436
rect 314 393 499 421
rect 610 393 688 421
rect 1186 393 1226 418
rect 1226 393 1232 470
rect 1232 393 1262 421
rect 1474 393 1598 421
rect 274 396 314 421
rect 1168 418 1174 470
rect 1570 421 1598 569
rect 115 424 161 436
rect 499 424 545 436
rect 787 424 833 436
rect 1075 433 1087 461
rect 1121 433 1133 473
rect 211 452 257 464
rect 257 452 269 467
rect 403 452 461 464
rect 1267 452 1313 464
rect 1313 452 1325 467
rect 1459 452 1517 464
rect 1075 461 1121 473
rect 211 464 223 498
rect 403 464 415 498
rect 449 464 461 510
rect 1267 464 1279 498
rect 1459 464 1471 498
rect 1505 464 1517 510
rect 257 467 403 495
rect 1313 467 1459 495
rect 257 495 269 510
rect 1313 495 1325 510
rect 211 498 257 510
rect 403 498 449 510
rect 1267 498 1313 510
rect 1459 498 1505 510
rect 499 526 545 538
rect 545 526 557 541
rect 1171 526 1217 538
rect 1217 526 1229 541
rect 1072 529 1078 581
rect 1130 529 1136 581
rect 499 538 511 572
rect 1171 538 1183 572
rect 545 541 1072 569
rect 1217 541 1229 584
rect 1229 541 1570 569
rect 545 569 557 584
rect 499 572 545 584
rect 1171 572 1217 584
rect 0 618 1632 649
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
rect 1505 649 1567 683
rect 1601 649 1632 714
rect 0 683 1601 714
<< via1 >>
rect 502 85 554 137
rect 934 85 986 137
rect 1174 85 1226 137
rect 70 233 122 285
rect 358 233 410 285
rect 550 233 602 285
rect 646 233 698 285
rect 838 233 890 285
rect 934 233 986 285
rect 1126 233 1178 285
rect 1510 233 1562 285
rect 262 344 314 396
rect 694 381 746 433
rect 886 381 938 433
rect 1078 381 1130 433
rect 1174 418 1226 470
rect 1078 529 1130 581
<< metal2 >>
rect 502 79 554 85
rect 934 79 986 85
rect 1174 79 1226 85
rect 274 97 502 125
rect 754 97 782 199
rect 782 97 934 125
rect 274 125 302 338
rect 502 137 554 143
rect 934 137 986 143
rect 1174 137 1226 143
rect 1186 143 1214 199
rect 562 171 590 227
rect 590 171 754 199
rect 850 171 1186 199
rect 850 199 878 227
rect 1042 199 1070 319
rect 70 227 122 233
rect 358 227 410 233
rect 550 227 602 233
rect 646 227 698 233
rect 838 227 890 233
rect 934 227 986 233
rect 1126 227 1178 233
rect 1510 227 1562 233
rect 122 245 274 273
rect 410 245 550 273
rect 1178 245 1510 273
rect 70 285 122 291
rect 358 285 410 291
rect 550 285 602 291
rect 646 285 698 291
rect 838 285 890 291
rect 934 285 986 291
rect 1126 285 1178 291
rect 1510 285 1562 291
rect 658 291 686 319
rect 946 291 974 347
rect 658 319 946 347
rect 1042 319 1090 347
rect 1090 319 1118 375
rect 262 338 314 344
rect 694 375 746 381
rect 886 375 938 381
rect 1078 375 1130 381
rect 746 393 886 421
rect 262 396 314 402
rect 1174 412 1226 418
rect 694 433 746 439
rect 886 433 938 439
rect 1078 433 1130 439
rect 1090 467 1118 523
rect 1118 467 1174 495
rect 1174 470 1226 476
rect 1174 476 1214 495
rect 1078 523 1130 529
rect 1078 581 1130 587
<< labels >>
flabel locali s 271 242 305 276 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 367 242 401 276 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 463 242 497 276 0 FreeSans 200 0 0 0 CI
port 3 nsew signal input
flabel locali s 127 390 161 424 0 FreeSans 200 0 0 0 CO
port 4 nsew signal output
flabel locali s 799 390 833 424 0 FreeSans 200 0 0 0 S
port 5 nsew signal output
flabel metal1 s 0 618 1632 714 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel metal1 s 0 -48 1632 48 0 FreeSans 200 0 0 0 VGND
port 7 nsew ground bidirectional abutment
rlabel nwell s -38 284 -18 304 0 VPWR
<< properties >>
string FIXED_BBOX 0 0 1632 666
string LEFclass CORE
string LEFsite ignis_core
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 1632 307
string MASKHINTS_PSDM 0 307 1632 666
string generator ignis.build from cdl/FAM_X1.cdl, ignis/cells/FAM_X1.py and tech/template.toml
<< end >>
