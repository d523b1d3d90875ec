magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 284 1478 704
<< nmos >>
rect 657 51 687 213
rect 753 51 783 213
rect 1233 51 1263 213
rect 1329 51 1359 213
rect 81 67 111 213
rect 177 67 207 213
rect 273 67 303 213
rect 369 67 399 213
rect 465 67 495 213
rect 945 83 975 213
rect 1041 83 1071 213
<< pmos >>
rect 81 332 111 615
rect 177 332 207 615
rect 273 332 303 615
rect 369 332 399 615
rect 465 332 495 615
rect 657 332 687 416
rect 753 332 783 416
rect 945 332 975 416
rect 1041 332 1071 416
rect 1233 332 1263 416
rect 1329 332 1359 416
<< ndiff >>
rect 603 51 657 75
rect 687 51 753 75
rect 783 51 837 75
rect 1179 51 1233 75
rect 1263 51 1329 73
rect 1359 51 1413 75
rect 27 67 81 81
rect 111 67 177 81
rect 207 67 273 81
rect 303 67 369 81
rect 399 67 465 213
rect 495 67 549 81
rect 1263 73 1279 107
rect 1313 73 1329 213
rect 603 75 611 109
rect 645 75 657 213
rect 687 75 703 109
rect 737 75 753 213
rect 783 75 795 109
rect 829 75 837 213
rect 1179 75 1187 109
rect 1221 75 1233 213
rect 1359 75 1371 109
rect 1405 75 1413 213
rect 27 81 35 115
rect 69 81 81 213
rect 111 81 127 115
rect 161 81 177 183
rect 207 81 223 115
rect 257 81 273 183
rect 303 81 319 115
rect 353 81 369 183
rect 495 81 507 115
rect 541 81 549 213
rect 891 83 933 123
rect 933 83 945 157
rect 975 83 1025 123
rect 1025 83 1041 157
rect 1071 83 1117 123
rect 1117 83 1125 157
rect 1263 107 1313 141
rect 603 109 645 143
rect 687 109 737 143
rect 783 109 829 143
rect 1179 109 1221 143
rect 1359 109 1405 143
rect 27 115 69 149
rect 111 115 161 149
rect 207 115 257 149
rect 303 115 353 149
rect 495 115 541 149
rect 891 123 899 157
rect 975 123 991 157
rect 1071 123 1083 157
rect 1263 141 1279 175
rect 603 143 611 177
rect 687 143 703 177
rect 783 143 795 177
rect 1179 143 1187 177
rect 1359 143 1371 177
rect 27 149 35 183
rect 111 149 127 183
rect 207 149 223 183
rect 303 149 319 183
rect 495 149 507 183
rect 891 157 945 213
rect 975 157 1041 213
rect 1071 157 1125 213
rect 1263 175 1313 213
rect 603 177 645 213
rect 687 177 737 213
rect 783 177 829 213
rect 1179 177 1221 213
rect 1359 177 1405 213
rect 27 183 69 213
rect 111 183 177 213
rect 207 183 273 213
rect 303 183 369 213
rect 495 183 541 213
<< pdiff >>
rect 27 332 81 355
rect 111 332 177 357
rect 207 332 273 355
rect 303 332 369 355
rect 399 332 465 615
rect 495 332 549 357
rect 603 332 657 360
rect 687 332 753 416
rect 783 332 837 360
rect 891 332 945 360
rect 975 332 1041 416
rect 1071 332 1125 360
rect 1179 332 1233 360
rect 1263 332 1329 360
rect 1359 332 1413 360
rect 27 355 35 389
rect 69 355 81 593
rect 207 355 223 389
rect 257 355 273 593
rect 303 355 319 389
rect 353 355 369 593
rect 111 357 127 391
rect 161 357 177 595
rect 495 357 507 391
rect 541 357 549 595
rect 603 360 611 394
rect 645 360 657 416
rect 783 360 795 394
rect 829 360 837 416
rect 891 360 899 394
rect 933 360 945 416
rect 1071 360 1083 394
rect 1117 360 1125 416
rect 1179 360 1187 394
rect 1221 360 1233 416
rect 1263 360 1279 394
rect 1313 360 1329 416
rect 1359 360 1371 394
rect 1405 360 1413 416
rect 27 389 69 423
rect 207 389 257 423
rect 303 389 353 423
rect 111 391 161 425
rect 495 391 541 425
rect 603 394 645 416
rect 783 394 829 416
rect 891 394 933 416
rect 1071 394 1117 416
rect 1179 394 1221 416
rect 1263 394 1313 416
rect 1359 394 1405 416
rect 27 423 35 457
rect 207 423 223 457
rect 303 423 319 457
rect 111 425 127 459
rect 495 425 507 459
rect 27 457 69 491
rect 207 457 257 491
rect 303 457 353 491
rect 111 459 161 493
rect 495 459 541 493
rect 27 491 35 525
rect 207 491 223 525
rect 303 491 319 525
rect 111 493 127 527
rect 495 493 507 527
rect 27 525 69 559
rect 207 525 257 559
rect 303 525 353 559
rect 111 527 161 561
rect 495 527 541 561
rect 27 559 35 593
rect 207 559 223 593
rect 303 559 319 593
rect 111 561 127 595
rect 495 561 507 595
rect 27 593 81 615
rect 207 593 273 615
rect 303 593 369 615
rect 111 595 177 615
rect 495 595 549 615
<< ndiffc >>
rect 1279 73 1313 107
rect 611 75 645 109
rect 703 75 737 109
rect 795 75 829 109
rect 1187 75 1221 109
rect 1371 75 1405 109
rect 35 81 69 115
rect 127 81 161 115
rect 223 81 257 115
rect 319 81 353 115
rect 507 81 541 115
rect 899 123 933 157
rect 991 123 1025 157
rect 1083 123 1117 157
rect 1279 141 1313 175
rect 611 143 645 177
rect 703 143 737 177
rect 795 143 829 177
rect 1187 143 1221 177
rect 1371 143 1405 177
rect 35 149 69 183
rect 127 149 161 183
rect 223 149 257 183
rect 319 149 353 183
rect 507 149 541 183
<< pdiffc >>
rect 35 355 69 389
rect 223 355 257 389
rect 319 355 353 389
rect 127 357 161 391
rect 507 357 541 391
rect 611 360 645 394
rect 795 360 829 394
rect 899 360 933 394
rect 1083 360 1117 394
rect 1187 360 1221 394
rect 1279 360 1313 394
rect 1371 360 1405 394
rect 35 423 69 457
rect 223 423 257 457
rect 319 423 353 457
rect 127 425 161 459
rect 507 425 541 459
rect 35 491 69 525
rect 223 491 257 525
rect 319 491 353 525
rect 127 493 161 527
rect 507 493 541 527
rect 35 559 69 593
rect 223 559 257 593
rect 319 559 353 593
rect 127 561 161 595
rect 507 561 541 595
<< poly >>
rect 657 25 687 51
rect 753 25 783 51
rect 1233 25 1263 51
rect 1329 25 1359 51
rect 81 41 111 67
rect 177 41 207 67
rect 273 41 303 67
rect 369 41 399 67
rect 465 41 495 67
rect 945 57 975 83
rect 1041 57 1071 83
rect 81 213 111 235
rect 177 213 207 235
rect 273 213 303 235
rect 369 213 399 235
rect 465 213 495 235
rect 657 213 687 235
rect 753 213 783 235
rect 945 213 975 235
rect 1041 213 1071 235
rect 1233 213 1263 235
rect 1329 213 1359 235
rect 69 235 123 251
rect 165 235 219 251
rect 261 235 315 251
rect 357 235 411 251
rect 453 235 507 251
rect 645 235 699 251
rect 741 235 795 251
rect 933 235 987 251
rect 1029 235 1083 251
rect 1221 235 1275 251
rect 1317 235 1371 251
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
rect 645 251 655 285
rect 689 251 699 285
rect 741 251 751 285
rect 785 251 795 285
rect 933 251 943 285
rect 977 251 987 285
rect 1029 251 1039 285
rect 1073 251 1083 285
rect 1221 251 1231 285
rect 1265 251 1275 285
rect 1317 251 1327 285
rect 1361 251 1371 285
rect 69 285 123 301
rect 165 285 219 301
rect 261 285 315 301
rect 357 285 411 301
rect 453 285 507 301
rect 645 285 699 301
rect 741 285 795 301
rect 933 285 987 301
rect 1029 285 1083 301
rect 1221 285 1275 301
rect 1317 285 1371 301
rect 81 301 111 332
rect 177 301 207 332
rect 273 301 303 332
rect 369 301 399 332
rect 465 301 495 332
rect 657 301 687 332
rect 753 301 783 332
rect 945 301 975 332
rect 1041 301 1071 332
rect 1233 301 1263 332
rect 1329 301 1359 332
rect 657 416 687 442
rect 753 416 783 442
rect 945 416 975 442
rect 1041 416 1071 442
rect 1233 416 1263 442
rect 1329 416 1359 442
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
rect 655 251 689 285
rect 751 251 785 285
rect 943 251 977 285
rect 1039 251 1073 285
rect 1231 251 1265 285
rect 1327 251 1361 285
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
rect 1409 -17 1440 17
rect 127 17 161 81
rect 507 17 545 81
rect 1279 17 1313 73
rect 607 59 611 94
rect 611 59 645 75
rect 703 59 737 75
rect 795 59 829 75
rect 829 59 833 131
rect 1183 59 1187 94
rect 1187 59 1221 75
rect 1371 59 1405 75
rect 1405 59 1409 131
rect 31 65 35 94
rect 35 65 69 81
rect 223 65 257 81
rect 319 65 353 81
rect 541 81 545 199
rect 895 107 899 131
rect 899 107 933 123
rect 1083 107 1087 123
rect 1279 107 1313 141
rect 641 109 645 143
rect 795 109 799 143
rect 799 109 829 131
rect 1217 109 1221 143
rect 1371 109 1375 143
rect 1375 109 1405 131
rect 65 115 69 149
rect 127 115 161 149
rect 507 115 541 149
rect 31 128 35 199
rect 35 128 65 149
rect 223 128 257 149
rect 319 128 353 149
rect 607 128 641 143
rect 703 128 737 143
rect 1117 128 1121 173
rect 1183 128 1217 143
rect 607 143 611 193
rect 1183 143 1187 193
rect 929 157 933 173
rect 991 157 1025 173
rect 1083 157 1117 173
rect 829 165 833 193
rect 895 165 929 173
rect 1405 165 1409 193
rect 1279 175 1313 191
rect 611 177 645 193
rect 703 177 737 193
rect 795 177 829 193
rect 1187 177 1221 193
rect 1371 177 1405 193
rect 35 183 69 199
rect 127 183 161 199
rect 223 183 257 199
rect 319 183 353 199
rect 507 183 541 199
rect 79 235 113 242
rect 175 235 209 242
rect 271 235 305 242
rect 367 235 401 242
rect 463 235 497 242
rect 655 235 689 242
rect 751 235 785 242
rect 943 235 977 242
rect 1039 235 1073 242
rect 1231 235 1265 242
rect 1327 235 1361 242
rect 497 242 559 276
rect 79 285 113 301
rect 175 285 209 301
rect 271 285 305 301
rect 367 285 401 301
rect 463 285 497 301
rect 655 285 689 301
rect 751 285 785 301
rect 943 285 977 301
rect 1039 285 1073 301
rect 1231 285 1265 301
rect 1327 285 1361 301
rect 31 339 69 355
rect 223 339 257 355
rect 319 339 353 355
rect 127 341 161 357
rect 507 341 545 357
rect 607 344 611 394
rect 611 344 645 360
rect 795 344 833 360
rect 895 344 929 353
rect 929 344 933 360
rect 1083 344 1121 360
rect 1183 344 1187 390
rect 1187 344 1221 360
rect 1279 344 1313 360
rect 1371 344 1405 360
rect 1405 344 1409 390
rect 31 355 35 525
rect 541 357 545 649
rect 829 360 833 649
rect 1117 360 1121 649
rect 895 387 899 410
rect 35 389 69 423
rect 223 389 257 423
rect 319 389 353 390
rect 645 390 703 424
rect 127 391 161 425
rect 507 391 541 425
rect 607 394 645 424
rect 795 394 829 649
rect 899 394 933 410
rect 1083 394 1117 649
rect 1217 394 1221 410
rect 1279 394 1313 649
rect 1371 394 1375 410
rect 415 424 449 538
rect 991 424 1025 501
rect 35 457 69 491
rect 223 457 257 491
rect 319 457 353 491
rect 127 459 161 493
rect 507 459 541 493
rect 943 501 977 538
rect 977 501 1025 535
rect 31 525 65 538
rect 65 525 69 559
rect 223 525 257 538
rect 319 525 353 559
rect 127 527 161 561
rect 507 527 541 561
rect 31 572 35 609
rect 35 593 69 609
rect 223 593 257 609
rect 319 593 353 609
rect 127 595 161 649
rect 507 595 541 649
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
rect 1409 649 1440 683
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
rect 31 94 65 128
rect 223 94 257 128
rect 319 94 353 128
rect 607 94 641 128
rect 703 94 737 128
rect 991 94 1025 128
rect 1087 94 1121 128
rect 1183 94 1217 128
rect 799 131 833 165
rect 895 131 929 165
rect 1375 131 1409 165
rect 79 242 113 276
rect 175 242 209 276
rect 271 242 305 276
rect 367 242 401 276
rect 463 242 497 276
rect 559 242 593 276
rect 655 242 689 276
rect 751 242 785 276
rect 943 242 977 276
rect 1039 242 1073 276
rect 1231 242 1265 276
rect 1327 242 1361 276
rect 895 353 929 387
rect 319 390 353 424
rect 415 390 449 424
rect 703 390 737 424
rect 991 390 1025 424
rect 1183 390 1217 424
rect 1375 390 1409 424
rect 31 538 65 572
rect 223 538 257 572
rect 415 538 449 572
rect 943 538 977 572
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
<< metal1 >>
rect 0 -48 1440 -17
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
rect 1409 -17 1440 48
rect 0 17 1409 48
rect 19 82 65 94
rect 65 82 77 97
rect 211 82 269 94
rect 307 82 365 85
rect 595 82 653 85
rect 691 82 749 85
rect 979 82 1037 85
rect 1075 82 1133 85
rect 1171 82 1229 85
rect 304 85 310 137
rect 362 85 368 137
rect 544 85 550 137
rect 602 85 653 94
rect 688 85 694 137
rect 746 85 752 137
rect 976 85 982 137
rect 1034 85 1040 137
rect 1072 85 1078 137
rect 1130 85 1136 137
rect 1168 85 1174 137
rect 1226 85 1232 137
rect 19 94 31 128
rect 211 94 223 128
rect 257 94 269 140
rect 602 94 607 128
rect 641 94 653 140
rect 65 97 211 125
rect 787 119 833 131
rect 833 119 845 165
rect 883 119 941 131
rect 1363 119 1421 122
rect 1360 122 1366 174
rect 1418 122 1424 174
rect 65 125 77 140
rect 19 128 65 140
rect 211 128 257 140
rect 602 128 641 137
rect 787 131 799 165
rect 883 131 895 165
rect 929 131 941 165
rect 307 137 365 140
rect 595 137 641 140
rect 691 137 749 140
rect 979 137 1037 140
rect 1075 137 1133 140
rect 1171 137 1229 140
rect 787 165 845 177
rect 883 165 941 171
rect 178 171 787 177
rect 883 171 1360 174
rect 883 174 1421 177
rect 178 177 830 199
rect 898 177 1406 199
rect 178 199 206 230
rect 370 199 398 230
rect 658 199 686 230
rect 1042 199 1070 230
rect 67 230 125 242
rect 163 230 221 242
rect 259 230 317 242
rect 355 230 413 242
rect 451 230 509 242
rect 547 230 605 233
rect 643 230 701 242
rect 739 230 797 242
rect 931 230 989 233
rect 1027 230 1085 242
rect 1219 230 1277 242
rect 1315 230 1373 242
rect 544 233 550 285
rect 602 233 608 285
rect 832 233 838 285
rect 890 233 896 285
rect 928 233 934 285
rect 986 233 992 285
rect 67 242 79 276
rect 113 242 125 288
rect 163 242 175 276
rect 209 242 221 288
rect 259 242 271 276
rect 305 242 317 288
rect 355 242 367 276
rect 401 242 413 288
rect 451 242 463 276
rect 497 242 509 288
rect 643 242 655 276
rect 689 242 701 288
rect 739 242 751 276
rect 785 242 797 288
rect 1027 242 1039 276
rect 1073 242 1085 288
rect 1219 242 1231 276
rect 1265 242 1277 288
rect 1315 242 1327 276
rect 1361 242 1373 288
rect 1138 245 1219 273
rect 1138 273 1166 347
rect 67 276 113 288
rect 163 276 209 288
rect 259 276 305 288
rect 355 276 401 288
rect 451 276 497 288
rect 643 276 689 288
rect 739 276 785 288
rect 1027 276 1073 288
rect 1219 276 1265 288
rect 1315 276 1361 288
rect 547 285 605 288
rect 850 285 878 319
rect 931 285 989 288
rect 82 288 110 347
rect 274 288 302 347
rect 562 288 590 319
rect 754 288 782 347
rect 1330 288 1358 347
rect 110 319 158 347
rect 302 319 418 347
rect 418 319 446 378
rect 562 319 754 347
rect 850 319 1138 347
rect 1282 319 1330 347
rect 130 347 158 421
rect 562 347 590 495
rect 883 347 941 353
rect 1282 347 1310 495
rect 883 353 895 387
rect 929 353 941 387
rect 307 378 365 381
rect 403 378 461 390
rect 691 378 749 381
rect 979 378 1025 390
rect 1025 378 1037 393
rect 1171 378 1229 381
rect 1363 378 1421 381
rect 304 381 310 433
rect 362 381 368 433
rect 688 381 694 433
rect 746 381 752 433
rect 1072 381 1078 433
rect 1130 381 1136 433
rect 1168 381 1174 433
rect 1226 381 1232 433
rect 1360 381 1366 433
rect 1418 381 1424 433
rect 883 387 941 399
rect 403 390 415 424
rect 449 390 461 436
rect 979 390 991 424
rect 158 393 226 421
rect 226 393 254 467
rect 1025 393 1072 421
rect 1025 421 1037 436
rect 403 424 449 436
rect 979 424 1025 436
rect 307 433 365 436
rect 691 433 749 436
rect 1171 433 1229 436
rect 1363 433 1421 436
rect 706 436 734 467
rect 226 467 562 495
rect 706 467 1282 495
rect 19 526 65 538
rect 65 526 77 541
rect 211 526 269 538
rect 403 526 449 538
rect 449 526 461 541
rect 931 526 989 538
rect 19 538 31 572
rect 211 538 223 572
rect 257 538 269 584
rect 403 538 415 572
rect 931 538 943 572
rect 977 538 989 584
rect 65 541 211 569
rect 449 541 931 569
rect 65 569 77 584
rect 449 569 461 584
rect 19 572 65 584
rect 211 572 257 584
rect 403 572 449 584
rect 931 572 977 584
rect 0 618 1440 649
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
rect 1409 649 1440 714
rect 0 683 1409 714
<< via1 >>
rect 310 85 362 137
rect 550 85 602 137
rect 694 85 746 137
rect 982 85 1034 137
rect 1078 85 1130 137
rect 1174 85 1226 137
rect 1366 122 1418 174
rect 550 233 602 285
rect 838 233 890 285
rect 934 233 986 285
rect 310 381 362 433
rect 694 381 746 433
rect 1078 381 1130 433
rect 1174 381 1226 433
rect 1366 381 1418 433
<< metal2 >>
rect 310 79 362 85
rect 550 79 602 85
rect 694 79 746 85
rect 982 79 1034 85
rect 1078 79 1130 85
rect 1174 79 1226 85
rect 1366 116 1418 122
rect 310 137 362 143
rect 550 137 602 143
rect 694 137 746 143
rect 982 137 1034 143
rect 1078 137 1130 143
rect 1174 137 1226 143
rect 322 143 350 375
rect 562 143 590 227
rect 706 143 734 375
rect 994 143 1022 199
rect 1090 143 1118 375
rect 1186 143 1214 375
rect 850 171 878 227
rect 878 171 994 199
rect 1366 174 1418 180
rect 1378 180 1406 375
rect 550 227 602 233
rect 838 227 890 233
rect 934 227 986 233
rect 986 245 1090 273
rect 550 285 602 291
rect 838 285 890 291
rect 934 285 986 291
rect 310 375 362 381
rect 694 375 746 381
rect 1078 375 1130 381
rect 1174 375 1226 381
rect 1366 375 1418 381
rect 310 433 362 439
rect 694 433 746 439
rect 1078 433 1130 439
rect 1174 433 1226 439
rect 1366 433 1418 439
<< labels >>
flabel locali s 79 242 113 276 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 175 242 209 276 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 271 242 305 276 0 FreeSans 200 0 0 0 CI
port 3 nsew signal input
flabel locali s 319 94 353 128 0 FreeSans 200 0 0 0 CON
port 4 nsew signal output
flabel locali s 1183 94 1217 128 0 FreeSans 200 0 0 0 S
port 5 nsew signal output
flabel metal1 s 0 618 1440 714 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel metal1 s 0 -48 1440 48 0 FreeSans 200 0 0 0 VGND
port 7 nsew ground bidirectional abutment
rlabel nwell s -38 284 -18 304 0 VPWR
<< properties >>
string FIXED_BBOX 0 0 1440 666
string LEFclass CORE
string LEFsite ignis_core
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 1440 307
string MASKHINTS_PSDM 0 307 1440 666
string generator ignis.build from cdl/FAH_X1.cdl, ignis/cells/FAH_X1.py and tech/template.toml
<< end >>
