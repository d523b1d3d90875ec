magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 284 1958 704
<< nmos >>
rect 369 51 399 213
rect 753 51 783 213
rect 849 51 879 213
rect 1041 51 1071 213
rect 81 83 111 213
rect 177 83 207 213
rect 1521 83 1551 213
rect 1713 83 1743 213
rect 1809 83 1839 213
rect 465 129 495 213
rect 657 129 687 213
rect 1137 129 1167 213
rect 1329 129 1359 213
rect 1425 129 1455 213
<< pmos >>
rect 81 332 111 532
rect 177 332 207 532
rect 369 332 399 416
rect 465 332 495 532
rect 657 332 687 416
rect 753 332 783 532
rect 849 332 879 532
rect 1041 332 1071 416
rect 1137 332 1167 532
rect 1329 332 1359 416
rect 1425 332 1455 416
rect 1521 332 1551 532
rect 1713 332 1743 532
rect 1809 332 1839 532
<< ndiff >>
rect 315 51 369 75
rect 399 51 450 129
rect 702 51 753 129
rect 783 51 849 213
rect 879 51 933 75
rect 987 51 1041 75
rect 1071 51 1122 129
rect 315 75 323 109
rect 357 75 369 213
rect 879 75 891 109
rect 925 75 933 213
rect 987 75 995 109
rect 1029 75 1041 213
rect 27 83 69 123
rect 69 83 81 157
rect 111 83 161 123
rect 161 83 177 157
rect 207 83 253 123
rect 253 83 261 157
rect 1470 83 1521 129
rect 1551 83 1597 123
rect 1597 83 1605 157
rect 1659 83 1701 123
rect 1701 83 1713 157
rect 1743 83 1793 123
rect 1793 83 1809 157
rect 1839 83 1885 123
rect 1885 83 1893 157
rect 315 109 357 143
rect 879 109 925 143
rect 987 109 1029 143
rect 27 123 35 157
rect 111 123 127 157
rect 207 123 219 157
rect 1551 123 1563 157
rect 1659 123 1667 157
rect 1743 123 1759 157
rect 1839 123 1851 157
rect 399 129 449 146
rect 449 129 465 180
rect 495 129 541 146
rect 541 129 549 180
rect 603 129 645 146
rect 645 129 657 180
rect 687 129 737 146
rect 737 129 753 180
rect 1071 129 1121 146
rect 1121 129 1137 180
rect 1167 129 1213 146
rect 1213 129 1221 180
rect 1275 129 1317 146
rect 1317 129 1329 180
rect 1359 129 1425 213
rect 1455 129 1521 146
rect 315 143 323 177
rect 879 143 891 177
rect 987 143 995 177
rect 399 146 415 180
rect 495 146 507 180
rect 603 146 611 180
rect 687 146 703 180
rect 1071 146 1087 180
rect 1167 146 1179 180
rect 1275 146 1283 180
rect 1455 146 1471 180
rect 1505 146 1521 213
rect 27 157 81 213
rect 111 157 177 213
rect 207 157 261 213
rect 1551 157 1605 213
rect 1659 157 1713 213
rect 1743 157 1809 213
rect 1839 157 1893 213
rect 315 177 357 213
rect 879 177 925 213
rect 987 177 1029 213
rect 399 180 465 213
rect 495 180 549 213
rect 603 180 657 213
rect 687 180 753 213
rect 1071 180 1137 213
rect 1167 180 1221 213
rect 1275 180 1329 213
rect 1455 180 1505 213
<< pdiff >>
rect 27 332 81 350
rect 111 332 177 350
rect 207 332 261 350
rect 315 332 369 360
rect 399 332 465 360
rect 495 332 549 350
rect 603 332 657 360
rect 687 332 753 360
rect 783 332 849 350
rect 879 332 933 350
rect 987 332 1041 360
rect 1071 332 1137 360
rect 1167 332 1221 350
rect 1275 332 1329 360
rect 1359 332 1425 360
rect 1455 332 1521 360
rect 1551 332 1605 350
rect 1659 332 1713 350
rect 1743 332 1809 350
rect 1839 332 1893 350
rect 27 350 35 384
rect 69 350 81 520
rect 111 350 127 384
rect 161 350 177 520
rect 207 350 219 384
rect 253 350 261 520
rect 495 350 507 384
rect 541 350 549 520
rect 783 350 799 384
rect 833 350 849 520
rect 879 350 891 384
rect 925 350 933 520
rect 1167 350 1179 384
rect 1213 350 1221 520
rect 1551 350 1563 384
rect 1597 350 1605 520
rect 1659 350 1667 384
rect 1701 350 1713 520
rect 1743 350 1759 384
rect 1793 350 1809 520
rect 1839 350 1851 384
rect 1885 350 1893 520
rect 315 360 323 394
rect 357 360 369 416
rect 399 360 415 394
rect 449 360 465 416
rect 603 360 611 394
rect 645 360 657 416
rect 687 360 703 394
rect 737 360 753 416
rect 987 360 995 394
rect 1029 360 1041 416
rect 1071 360 1087 394
rect 1121 360 1137 416
rect 1275 360 1283 394
rect 1317 360 1329 416
rect 1359 360 1375 394
rect 1409 360 1425 416
rect 1455 360 1471 394
rect 1505 360 1521 416
rect 27 384 69 418
rect 111 384 161 418
rect 207 384 253 418
rect 495 384 541 418
rect 783 384 833 418
rect 879 384 925 418
rect 1167 384 1213 418
rect 1551 384 1597 418
rect 1659 384 1701 418
rect 1743 384 1793 418
rect 1839 384 1885 418
rect 315 394 357 416
rect 399 394 449 416
rect 603 394 645 416
rect 687 394 737 416
rect 987 394 1029 416
rect 1071 394 1121 416
rect 1275 394 1317 416
rect 1359 394 1409 416
rect 1455 394 1505 416
rect 414 416 465 532
rect 702 416 753 532
rect 1086 416 1137 532
rect 1470 416 1521 532
rect 27 418 35 452
rect 111 418 127 452
rect 207 418 219 452
rect 495 418 507 452
rect 783 418 799 452
rect 879 418 891 452
rect 1167 418 1179 452
rect 1551 418 1563 452
rect 1659 418 1667 452
rect 1743 418 1759 452
rect 1839 418 1851 452
rect 27 452 69 486
rect 111 452 161 486
rect 207 452 253 486
rect 495 452 541 486
rect 783 452 833 486
rect 879 452 925 486
rect 1167 452 1213 486
rect 1551 452 1597 486
rect 1659 452 1701 486
rect 1743 452 1793 486
rect 1839 452 1885 486
rect 27 486 35 520
rect 111 486 127 520
rect 207 486 219 520
rect 495 486 507 520
rect 783 486 799 520
rect 879 486 891 520
rect 1167 486 1179 520
rect 1551 486 1563 520
rect 1659 486 1667 520
rect 1743 486 1759 520
rect 1839 486 1851 520
rect 27 520 81 532
rect 111 520 177 532
rect 207 520 261 532
rect 495 520 549 532
rect 783 520 849 532
rect 879 520 933 532
rect 1167 520 1221 532
rect 1551 520 1605 532
rect 1659 520 1713 532
rect 1743 520 1809 532
rect 1839 520 1893 532
<< ndiffc >>
rect 323 75 357 109
rect 891 75 925 109
rect 995 75 1029 109
rect 35 123 69 157
rect 127 123 161 157
rect 219 123 253 157
rect 1563 123 1597 157
rect 1667 123 1701 157
rect 1759 123 1793 157
rect 1851 123 1885 157
rect 323 143 357 177
rect 891 143 925 177
rect 995 143 1029 177
rect 415 146 449 180
rect 507 146 541 180
rect 611 146 645 180
rect 703 146 737 180
rect 1087 146 1121 180
rect 1179 146 1213 180
rect 1283 146 1317 180
rect 1471 146 1505 180
<< pdiffc >>
rect 35 350 69 384
rect 127 350 161 384
rect 219 350 253 384
rect 507 350 541 384
rect 799 350 833 384
rect 891 350 925 384
rect 1179 350 1213 384
rect 1563 350 1597 384
rect 1667 350 1701 384
rect 1759 350 1793 384
rect 1851 350 1885 384
rect 323 360 357 394
rect 415 360 449 394
rect 611 360 645 394
rect 703 360 737 394
rect 995 360 1029 394
rect 1087 360 1121 394
rect 1283 360 1317 394
rect 1375 360 1409 394
rect 1471 360 1505 394
rect 35 418 69 452
rect 127 418 161 452
rect 219 418 253 452
rect 507 418 541 452
rect 799 418 833 452
rect 891 418 925 452
rect 1179 418 1213 452
rect 1563 418 1597 452
rect 1667 418 1701 452
rect 1759 418 1793 452
rect 1851 418 1885 452
rect 35 486 69 520
rect 127 486 161 520
rect 219 486 253 520
rect 507 486 541 520
rect 799 486 833 520
rect 891 486 925 520
rect 1179 486 1213 520
rect 1563 486 1597 520
rect 1667 486 1701 520
rect 1759 486 1793 520
rect 1851 486 1885 520
<< poly >>
rect 369 25 399 51
rect 753 25 783 51
rect 849 25 879 51
rect 1041 25 1071 51
rect 81 57 111 83
rect 177 57 207 83
rect 1521 57 1551 83
rect 1713 57 1743 83
rect 1809 57 1839 83
rect 465 103 495 129
rect 657 103 687 129
rect 1137 103 1167 129
rect 1329 103 1359 129
rect 1425 103 1455 129
rect 81 213 111 235
rect 177 213 207 235
rect 369 213 399 235
rect 465 213 495 235
rect 657 213 687 235
rect 753 213 783 235
rect 849 213 879 235
rect 1041 213 1071 235
rect 1137 213 1167 235
rect 1329 213 1359 235
rect 1425 213 1455 235
rect 1521 213 1551 235
rect 1713 213 1743 235
rect 1809 213 1839 235
rect 69 235 123 251
rect 165 235 219 251
rect 357 235 411 251
rect 453 235 507 251
rect 645 235 699 251
rect 741 235 795 251
rect 837 235 891 251
rect 1029 235 1083 251
rect 1125 235 1179 251
rect 1317 235 1371 251
rect 1413 235 1467 251
rect 1509 235 1563 251
rect 1701 235 1755 251
rect 1797 235 1851 251
rect 69 251 79 285
rect 113 251 123 285
rect 165 251 175 285
rect 209 251 219 285
rect 357 251 367 285
rect 401 251 411 285
rect 453 251 463 285
rect 497 251 507 285
rect 645 251 655 285
rect 689 251 699 285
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
rect 1509 251 1519 285
rect 1553 251 1563 285
rect 1701 251 1711 285
rect 1745 251 1755 285
rect 1797 251 1807 285
rect 1841 251 1851 285
rect 69 285 123 301
rect 165 285 219 301
rect 357 285 411 301
rect 453 285 507 301
rect 645 285 699 301
rect 741 285 795 301
rect 837 285 891 301
rect 1029 285 1083 301
rect 1125 285 1179 301
rect 1317 285 1371 301
rect 1413 285 1467 301
rect 1509 285 1563 301
rect 1701 285 1755 301
rect 1797 285 1851 301
rect 81 301 111 332
rect 177 301 207 332
rect 369 301 399 332
rect 465 301 495 332
rect 657 301 687 332
rect 753 301 783 332
rect 849 301 879 332
rect 1041 301 1071 332
rect 1137 301 1167 332
rect 1329 301 1359 332
rect 1425 301 1455 332
rect 1521 301 1551 332
rect 1713 301 1743 332
rect 1809 301 1839 332
rect 369 416 399 442
rect 657 416 687 442
rect 1041 416 1071 442
rect 1329 416 1359 442
rect 1425 416 1455 442
rect 81 532 111 558
rect 177 532 207 558
rect 465 532 495 558
rect 753 532 783 558
rect 849 532 879 558
rect 1137 532 1167 558
rect 1521 532 1551 558
rect 1713 532 1743 558
rect 1809 532 1839 558
<< polycont >>
rect 79 251 113 285
rect 175 251 209 285
rect 367 251 401 285
rect 463 251 497 285
rect 655 251 689 285
rect 751 251 785 285
rect 847 251 881 285
rect 1039 251 1073 285
rect 1135 251 1169 285
rect 1327 251 1361 285
rect 1423 251 1457 285
rect 1519 251 1553 285
rect 1711 251 1745 285
rect 1807 251 1841 285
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
rect 1601 -17 1663 17
rect 1697 -17 1759 17
rect 1793 -17 1855 17
rect 1889 -17 1920 17
rect 127 17 161 123
rect 703 17 737 146
rect 1471 17 1505 146
rect 1759 17 1793 123
rect 319 59 323 94
rect 323 59 357 75
rect 891 59 925 75
rect 925 59 929 168
rect 991 59 995 177
rect 995 59 1029 75
rect 31 107 35 131
rect 35 107 69 123
rect 219 107 223 123
rect 1563 107 1567 123
rect 1697 107 1701 123
rect 1851 107 1885 123
rect 1885 107 1889 131
rect 353 109 357 143
rect 891 109 925 143
rect 995 109 1029 143
rect 253 128 257 173
rect 319 128 353 143
rect 415 128 449 146
rect 1087 128 1121 146
rect 1597 128 1601 173
rect 1663 128 1667 173
rect 507 130 541 146
rect 541 130 545 168
rect 607 130 645 146
rect 1179 130 1213 146
rect 1213 130 1217 168
rect 1279 130 1317 146
rect 319 143 323 193
rect 607 146 611 180
rect 1279 146 1283 180
rect 65 157 69 173
rect 127 157 161 173
rect 219 157 253 173
rect 1563 157 1597 173
rect 1667 157 1701 173
rect 1759 157 1793 173
rect 1851 157 1855 173
rect 31 165 65 173
rect 1855 165 1889 173
rect 541 168 607 180
rect 925 168 991 202
rect 1213 168 1279 180
rect 323 177 357 193
rect 891 177 925 193
rect 991 177 1029 193
rect 415 180 449 196
rect 507 180 645 196
rect 703 180 737 196
rect 1087 180 1121 196
rect 1179 180 1317 196
rect 1471 180 1505 196
rect 895 193 925 202
rect 991 193 1025 202
rect 511 196 641 202
rect 1183 196 1313 202
rect 559 202 593 242
rect 943 202 977 242
rect 1231 202 1265 242
rect 79 235 113 251
rect 175 235 209 242
rect 367 235 401 242
rect 463 235 497 242
rect 655 235 689 242
rect 751 235 785 242
rect 847 235 881 242
rect 1039 235 1073 242
rect 1135 235 1169 242
rect 1327 235 1361 242
rect 1423 235 1457 242
rect 1519 235 1553 242
rect 1711 235 1745 242
rect 1807 235 1841 242
rect 1615 239 1649 276
rect 209 242 367 276
rect 1649 242 1711 276
rect 1745 242 1807 276
rect 79 285 113 301
rect 175 285 209 301
rect 367 285 401 301
rect 463 285 497 301
rect 655 285 689 301
rect 751 285 785 301
rect 847 285 881 301
rect 1039 285 1073 301
rect 1135 285 1169 301
rect 1327 285 1361 301
rect 1423 285 1457 301
rect 1519 285 1553 301
rect 1711 285 1745 301
rect 1807 285 1841 301
rect 31 334 35 353
rect 35 334 69 350
rect 127 334 161 350
rect 219 334 257 350
rect 507 334 545 350
rect 799 334 833 350
rect 891 334 929 350
rect 1179 334 1217 350
rect 1563 334 1597 350
rect 1597 334 1601 384
rect 1663 334 1667 384
rect 1667 334 1701 350
rect 1759 334 1793 350
rect 1851 334 1885 350
rect 1885 334 1889 353
rect 319 344 323 394
rect 323 344 357 360
rect 415 344 449 353
rect 607 344 611 394
rect 611 344 645 360
rect 703 344 737 360
rect 991 344 995 394
rect 995 344 1029 360
rect 1087 344 1121 360
rect 1279 344 1283 394
rect 1283 344 1317 360
rect 1375 344 1409 360
rect 1471 344 1505 360
rect 253 350 257 464
rect 541 350 545 520
rect 925 350 929 649
rect 1213 350 1217 464
rect 65 384 69 418
rect 127 384 161 418
rect 219 384 253 418
rect 507 384 541 418
rect 891 384 925 418
rect 1179 384 1213 418
rect 1563 384 1567 418
rect 1567 384 1601 390
rect 1663 384 1697 390
rect 1697 384 1701 418
rect 1759 384 1793 418
rect 1851 384 1855 418
rect 31 387 65 418
rect 799 387 833 418
rect 1855 387 1885 418
rect 1885 387 1889 464
rect 319 394 357 410
rect 415 394 449 410
rect 607 394 645 410
rect 703 394 737 649
rect 991 394 1029 410
rect 1279 394 1317 649
rect 1471 394 1505 649
rect 319 410 353 575
rect 607 410 641 464
rect 991 410 1025 498
rect 31 418 35 464
rect 1597 424 1601 536
rect 1663 424 1667 536
rect 35 452 65 464
rect 65 452 69 486
rect 127 452 161 486
rect 219 452 223 486
rect 223 452 253 464
rect 507 452 541 486
rect 799 452 833 464
rect 891 452 925 486
rect 1179 452 1183 486
rect 1183 452 1213 464
rect 1563 452 1597 486
rect 1667 452 1701 486
rect 1759 452 1793 486
rect 1851 452 1855 486
rect 1855 452 1885 464
rect 1025 464 1087 498
rect 1087 464 1121 538
rect 31 498 35 536
rect 253 498 257 536
rect 415 498 449 520
rect 607 498 641 609
rect 1213 498 1217 536
rect 1885 498 1889 536
rect 449 501 507 520
rect 35 520 69 536
rect 127 520 161 649
rect 219 520 253 536
rect 415 520 507 535
rect 507 520 545 536
rect 799 520 833 536
rect 891 520 925 649
rect 1179 520 1213 536
rect 1563 520 1597 536
rect 1667 520 1701 536
rect 1759 520 1793 649
rect 1851 520 1885 536
rect 319 575 607 609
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
rect 1601 649 1663 683
rect 1697 649 1759 683
rect 1793 649 1855 683
rect 1889 649 1920 683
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
rect 1663 -17 1697 17
rect 1759 -17 1793 17
rect 1855 -17 1889 17
rect 223 94 257 128
rect 319 94 353 128
rect 415 94 449 128
rect 1087 94 1121 128
rect 1567 94 1601 128
rect 1663 94 1697 128
rect 31 131 65 165
rect 1855 131 1889 165
rect 1615 205 1649 239
rect 175 242 209 276
rect 367 242 401 276
rect 463 242 497 276
rect 559 242 593 276
rect 655 242 689 276
rect 751 242 785 276
rect 847 242 881 276
rect 943 242 977 276
rect 1039 242 1073 276
rect 1135 242 1169 276
rect 1231 242 1265 276
rect 1327 242 1361 276
rect 1423 242 1457 276
rect 1519 242 1553 276
rect 1711 242 1745 276
rect 1807 242 1841 276
rect 31 353 65 387
rect 415 353 449 387
rect 799 353 833 387
rect 1855 353 1889 387
rect 1087 390 1121 424
rect 1375 390 1409 424
rect 1567 390 1601 424
rect 1663 390 1697 424
rect 31 464 65 498
rect 223 464 257 498
rect 415 464 449 498
rect 607 464 641 498
rect 799 464 833 498
rect 1183 464 1217 498
rect 1855 464 1889 498
rect 1087 538 1121 572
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
rect 1663 649 1697 683
rect 1759 649 1793 683
rect 1855 649 1889 683
<< metal1 >>
rect 0 -48 1920 -17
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
rect 1601 -17 1663 17
rect 1697 -17 1759 17
rect 1793 -17 1855 17
rect 1889 -17 1920 48
rect 0 17 1889 48
rect 211 82 269 94
rect 307 82 365 85
rect 403 82 461 85
rect 1075 82 1133 85
rect 1555 82 1613 85
rect 1651 82 1697 94
rect 1697 82 1702 128
rect 1702 82 1709 122
rect 304 85 310 137
rect 362 85 368 137
rect 403 85 454 94
rect 506 85 512 137
rect 1072 85 1078 137
rect 1130 85 1136 137
rect 1552 85 1558 137
rect 1610 85 1616 137
rect 211 94 218 122
rect 218 94 223 128
rect 257 94 269 140
rect 403 94 415 128
rect 449 94 454 137
rect 1651 94 1663 128
rect 178 97 211 122
rect 754 97 994 125
rect 994 97 1022 171
rect 1709 97 1742 122
rect 19 119 77 122
rect 1843 119 1901 122
rect 16 122 22 174
rect 74 122 80 174
rect 160 122 166 174
rect 1360 122 1366 199
rect 1418 122 1424 174
rect 1456 122 1462 174
rect 1514 122 1520 193
rect 1754 122 1760 174
rect 1840 122 1846 174
rect 1898 122 1904 174
rect 754 125 782 230
rect 218 128 257 140
rect 403 128 449 140
rect 1651 128 1696 140
rect 1696 128 1702 174
rect 307 137 365 140
rect 449 137 461 140
rect 1075 137 1133 140
rect 1555 137 1613 140
rect 218 140 254 199
rect 254 171 466 199
rect 466 171 494 230
rect 994 171 1360 199
rect 1520 171 1646 193
rect 19 174 77 177
rect 211 174 218 199
rect 1366 174 1406 199
rect 1474 174 1514 193
rect 1843 174 1901 177
rect 1474 193 1603 199
rect 1603 193 1649 205
rect 1649 193 1661 239
rect 1603 205 1615 239
rect 163 230 221 242
rect 355 230 413 242
rect 451 230 509 242
rect 547 230 605 242
rect 643 230 689 242
rect 689 230 701 276
rect 739 230 797 242
rect 835 230 893 233
rect 931 230 989 242
rect 1027 230 1073 242
rect 1073 230 1085 270
rect 1123 230 1181 233
rect 1219 230 1277 242
rect 1315 230 1361 242
rect 1361 230 1373 276
rect 1411 230 1469 233
rect 1507 230 1565 242
rect 1699 230 1757 242
rect 1795 230 1853 242
rect 832 233 838 285
rect 890 233 896 285
rect 1120 233 1126 285
rect 1178 233 1184 285
rect 1408 233 1414 285
rect 1466 233 1472 285
rect 1603 239 1661 251
rect 163 242 175 276
rect 209 242 221 288
rect 355 242 367 276
rect 401 242 413 288
rect 451 242 463 276
rect 497 242 509 288
rect 547 242 559 276
rect 593 242 605 276
rect 643 242 655 276
rect 739 242 751 276
rect 785 242 797 288
rect 931 242 943 276
rect 977 242 989 288
rect 1027 242 1039 270
rect 1219 242 1231 276
rect 1265 242 1277 288
rect 1315 242 1327 276
rect 1507 242 1519 276
rect 1553 242 1565 288
rect 1699 242 1711 276
rect 1745 242 1757 288
rect 1795 242 1807 276
rect 1841 242 1853 288
rect 1024 270 1030 322
rect 1082 270 1088 322
rect 163 276 209 288
rect 355 276 401 288
rect 451 276 497 288
rect 547 276 605 288
rect 643 276 701 288
rect 739 276 785 288
rect 931 276 977 288
rect 1219 276 1265 288
rect 1315 276 1373 288
rect 1507 276 1553 288
rect 1699 276 1745 288
rect 1795 276 1841 288
rect 835 285 893 288
rect 1123 285 1181 288
rect 1411 285 1469 288
rect 178 288 206 347
rect 562 288 590 424
rect 658 288 686 319
rect 946 288 974 347
rect 1234 288 1262 393
rect 1330 288 1358 319
rect 1522 288 1550 347
rect 34 319 74 341
rect 74 319 80 396
rect 80 319 178 347
rect 658 319 787 347
rect 787 319 833 353
rect 833 319 845 387
rect 845 319 946 347
rect 1330 319 1522 347
rect 19 341 74 344
rect 403 341 461 344
rect 1843 341 1901 344
rect 16 344 22 396
rect 304 344 310 396
rect 362 344 368 396
rect 400 344 406 396
rect 458 344 464 396
rect 1120 344 1126 390
rect 1178 344 1184 396
rect 1696 344 1702 390
rect 1754 344 1760 396
rect 1840 344 1846 396
rect 1898 344 1904 396
rect 1474 347 1502 467
rect 787 353 799 387
rect 1075 378 1120 390
rect 1363 378 1421 390
rect 1555 378 1613 381
rect 1651 378 1696 390
rect 160 381 166 433
rect 218 381 224 464
rect 688 381 694 433
rect 746 381 752 433
rect 880 381 886 433
rect 938 381 944 393
rect 976 381 982 433
rect 1034 381 1040 433
rect 1552 381 1558 433
rect 1610 381 1616 433
rect 787 387 845 399
rect 1075 390 1087 424
rect 1121 390 1126 436
rect 1363 390 1375 424
rect 1409 390 1421 436
rect 1651 390 1663 424
rect 1697 390 1702 436
rect 938 393 976 421
rect 1234 393 1363 421
rect 19 396 77 399
rect 322 396 350 467
rect 403 396 461 399
rect 1126 396 1133 436
rect 1133 396 1166 421
rect 1702 396 1709 436
rect 1709 396 1742 421
rect 1843 396 1901 399
rect 938 421 944 433
rect 1282 421 1310 569
rect 562 424 607 452
rect 1075 424 1121 436
rect 1363 424 1409 436
rect 1651 424 1697 436
rect 224 429 245 452
rect 178 433 218 464
rect 706 433 734 569
rect 1555 433 1613 436
rect 19 452 77 455
rect 224 452 269 464
rect 403 452 461 464
rect 562 452 653 464
rect 787 452 833 464
rect 833 452 845 467
rect 1171 452 1229 464
rect 1843 452 1901 464
rect 19 455 70 464
rect 122 455 128 507
rect 19 464 31 498
rect 65 464 70 507
rect 178 464 223 498
rect 257 464 269 523
rect 403 464 415 498
rect 449 464 461 510
rect 562 464 595 495
rect 595 464 607 498
rect 641 464 653 510
rect 787 464 799 498
rect 1171 464 1183 498
rect 1217 464 1229 510
rect 1843 464 1855 498
rect 1889 464 1901 510
rect 322 467 403 495
rect 833 467 1171 495
rect 1474 467 1843 495
rect 833 495 845 510
rect 19 498 65 510
rect 178 498 257 541
rect 403 498 449 510
rect 595 498 641 510
rect 787 498 833 510
rect 1171 498 1217 510
rect 1843 498 1889 510
rect 65 507 77 510
rect 257 523 296 541
rect 1075 526 1121 538
rect 1121 526 1133 541
rect 1075 538 1087 572
rect 178 541 706 569
rect 1121 541 1133 584
rect 1133 541 1282 569
rect 1075 572 1121 584
rect 0 618 1920 649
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
rect 1601 649 1663 683
rect 1697 649 1759 683
rect 1793 649 1855 683
rect 1889 649 1920 714
rect 0 683 1889 714
<< via1 >>
rect 310 85 362 137
rect 454 85 506 137
rect 1078 85 1130 137
rect 1558 85 1610 137
rect 22 122 74 174
rect 166 122 218 174
rect 1366 122 1418 174
rect 1462 122 1514 174
rect 1702 122 1754 174
rect 1846 122 1898 174
rect 838 233 890 285
rect 1126 233 1178 285
rect 1414 233 1466 285
rect 1030 270 1082 322
rect 22 344 74 396
rect 310 344 362 396
rect 406 344 458 396
rect 1126 344 1178 396
rect 1702 344 1754 396
rect 1846 344 1898 396
rect 166 381 218 433
rect 694 381 746 433
rect 886 381 938 433
rect 982 381 1034 433
rect 1558 381 1610 433
rect 70 455 122 507
<< metal2 >>
rect 310 79 362 85
rect 454 79 506 85
rect 1078 79 1130 85
rect 1558 79 1610 85
rect 1130 97 1262 125
rect 1610 97 1646 137
rect 22 116 74 122
rect 166 116 218 122
rect 1366 116 1418 122
rect 1462 116 1514 122
rect 1702 116 1754 122
rect 1846 116 1898 122
rect 1234 125 1262 319
rect 310 137 362 143
rect 454 137 506 143
rect 1078 137 1130 143
rect 1558 137 1646 143
rect 322 143 350 338
rect 466 143 494 319
rect 1600 143 1646 170
rect 1618 170 1646 348
rect 946 171 1138 199
rect 1138 171 1166 227
rect 1514 171 1550 180
rect 22 174 74 180
rect 166 174 218 180
rect 1366 174 1414 180
rect 1414 174 1418 233
rect 1462 174 1514 180
rect 1702 174 1754 180
rect 1846 174 1898 180
rect 1418 176 1429 233
rect 34 180 62 338
rect 178 180 206 375
rect 1378 180 1414 273
rect 1474 180 1550 199
rect 1714 180 1742 338
rect 1858 180 1886 338
rect 946 199 974 347
rect 1522 199 1550 347
rect 1429 204 1445 227
rect 838 227 890 233
rect 1126 227 1178 233
rect 1429 227 1466 233
rect 494 245 838 273
rect 1030 264 1082 270
rect 838 285 890 291
rect 1126 285 1178 291
rect 1414 285 1466 291
rect 418 319 458 338
rect 458 319 494 347
rect 562 319 946 347
rect 1138 319 1522 338
rect 1030 322 1082 328
rect 1019 324 1030 381
rect 1030 328 1070 381
rect 22 338 74 344
rect 310 338 362 344
rect 406 338 458 344
rect 1126 338 1522 344
rect 1702 338 1754 344
rect 1846 338 1898 344
rect 1178 344 1522 347
rect 562 347 590 495
rect 1600 348 1646 375
rect 1003 350 1019 375
rect 166 375 218 381
rect 694 375 746 381
rect 886 375 938 381
rect 982 375 1019 381
rect 1558 375 1646 381
rect 1034 381 1070 421
rect 1610 381 1646 421
rect 746 393 886 421
rect 22 396 74 402
rect 310 396 362 402
rect 406 396 458 402
rect 1126 396 1178 402
rect 1702 396 1754 402
rect 1846 396 1898 402
rect 166 433 218 439
rect 694 433 746 439
rect 886 433 938 439
rect 982 433 1034 439
rect 1558 433 1610 439
rect 70 449 122 455
rect 122 467 562 495
rect 70 507 122 513
<< labels >>
flabel locali s 79 242 113 276 0 FreeSans 200 0 0 0 CLK
port 1 nsew signal input
flabel locali s 319 94 353 128 0 FreeSans 200 0 0 0 D
port 2 nsew signal input
flabel locali s 751 242 785 276 0 FreeSans 200 0 0 0 RESET_B
port 3 nsew signal input
flabel locali s 1663 390 1697 424 0 FreeSans 200 0 0 0 Q
port 4 nsew signal output
flabel locali s 1567 390 1601 424 0 FreeSans 200 0 0 0 QN
port 5 nsew signal output
flabel metal1 s 0 618 1920 714 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel metal1 s 0 -48 1920 48 0 FreeSans 200 0 0 0 VGND
port 7 nsew ground bidirectional abutment
rlabel nwell s -38 284 -18 304 0 VPWR
<< properties >>
string FIXED_BBOX 0 0 1920 666
string LEFclass CORE
string LEFsite ignis_core
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 1920 307
string MASKHINTS_PSDM 0 307 1920 666
string generator ignis.build from cdl/DFFR_X1.cdl, ignis/cells/DFFR_X1.py and tech/template.toml
<< end >>
