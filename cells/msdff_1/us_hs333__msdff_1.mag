magic
tech sky130A
magscale 1 2
timestamp 1797400608
<< checkpaint >>
rect -1298 -944 3986 1974
rect -1260 -1308 3948 -944
<< nwell >>
rect -38 316 2726 714
<< pwell >>
rect 0 0 2688 49
<< nmos >>
rect 121 124 151 228
rect 289 124 319 228
rect 625 144 655 228
rect 793 144 823 228
rect 1129 144 1159 228
rect 1297 80 1327 228
rect 1465 80 1495 228
rect 1633 144 1663 228
rect 1969 144 1999 228
rect 2137 144 2167 228
rect 2473 80 2503 228
<< pmos >>
rect 121 360 151 528
rect 289 360 319 528
rect 793 360 823 444
rect 961 360 991 444
rect 1129 360 1159 444
rect 1297 360 1327 584
rect 1633 360 1663 584
rect 1801 360 1831 444
rect 1969 360 1999 444
rect 2137 360 2167 470
rect 2473 360 2503 584
<< ndiff >>
rect 27 193 121 228
rect 27 159 35 193
rect 69 159 121 193
rect 27 124 121 159
rect 151 193 289 228
rect 151 159 203 193
rect 237 159 289 193
rect 151 124 289 159
rect 319 193 413 228
rect 319 159 371 193
rect 405 159 413 193
rect 319 124 413 159
rect 531 203 625 228
rect 531 169 539 203
rect 573 169 625 203
rect 531 144 625 169
rect 655 203 793 228
rect 655 169 707 203
rect 741 169 793 203
rect 655 144 793 169
rect 823 203 917 228
rect 823 169 875 203
rect 909 169 917 203
rect 823 144 917 169
rect 1035 203 1129 228
rect 1035 169 1043 203
rect 1077 169 1129 203
rect 1035 144 1129 169
rect 1159 205 1297 228
rect 1159 171 1211 205
rect 1245 171 1297 205
rect 1159 144 1297 171
rect 1203 137 1297 144
rect 1203 103 1211 137
rect 1245 103 1297 137
rect 1203 80 1297 103
rect 1327 205 1465 228
rect 1327 171 1379 205
rect 1413 171 1465 205
rect 1327 137 1465 171
rect 1327 103 1379 137
rect 1413 103 1465 137
rect 1327 80 1465 103
rect 1495 205 1633 228
rect 1495 171 1547 205
rect 1581 171 1633 205
rect 1495 144 1633 171
rect 1663 203 1757 228
rect 1663 169 1715 203
rect 1749 169 1757 203
rect 1663 144 1757 169
rect 1875 203 1969 228
rect 1875 169 1883 203
rect 1917 169 1969 203
rect 1875 144 1969 169
rect 1999 203 2137 228
rect 1999 169 2051 203
rect 2085 169 2137 203
rect 1999 144 2137 169
rect 2167 203 2261 228
rect 2167 169 2219 203
rect 2253 169 2261 203
rect 2167 144 2261 169
rect 2379 205 2473 228
rect 2379 171 2387 205
rect 2421 171 2473 205
rect 1495 137 1589 144
rect 1495 103 1547 137
rect 1581 103 1589 137
rect 2379 137 2473 171
rect 1495 80 1589 103
rect 2379 103 2387 137
rect 2421 103 2473 137
rect 2379 80 2473 103
rect 2503 205 2597 228
rect 2503 171 2555 205
rect 2589 171 2597 205
rect 2503 137 2597 171
rect 2503 103 2555 137
rect 2589 103 2597 137
rect 2503 80 2597 103
<< pdiff >>
rect 1203 557 1297 584
rect 27 495 121 528
rect 27 461 35 495
rect 69 461 121 495
rect 27 427 121 461
rect 27 393 35 427
rect 69 393 121 427
rect 27 360 121 393
rect 151 495 289 528
rect 151 461 203 495
rect 237 461 289 495
rect 151 427 289 461
rect 151 393 203 427
rect 237 393 289 427
rect 151 360 289 393
rect 319 495 413 528
rect 319 461 371 495
rect 405 461 413 495
rect 1203 523 1211 557
rect 1245 523 1297 557
rect 1203 489 1297 523
rect 319 427 413 461
rect 1203 455 1211 489
rect 1245 455 1297 489
rect 1203 444 1297 455
rect 319 393 371 427
rect 405 393 413 427
rect 319 360 413 393
rect 699 419 793 444
rect 699 385 707 419
rect 741 385 793 419
rect 699 360 793 385
rect 823 419 961 444
rect 823 385 875 419
rect 909 385 961 419
rect 823 360 961 385
rect 991 419 1129 444
rect 991 385 1043 419
rect 1077 385 1129 419
rect 991 360 1129 385
rect 1159 421 1297 444
rect 1159 387 1211 421
rect 1245 387 1297 421
rect 1159 360 1297 387
rect 1327 557 1421 584
rect 1327 523 1379 557
rect 1413 523 1421 557
rect 1327 489 1421 523
rect 1327 455 1379 489
rect 1413 455 1421 489
rect 1327 421 1421 455
rect 1327 387 1379 421
rect 1413 387 1421 421
rect 1327 360 1421 387
rect 1539 557 1633 584
rect 1539 523 1547 557
rect 1581 523 1633 557
rect 1539 489 1633 523
rect 1539 455 1547 489
rect 1581 455 1633 489
rect 1539 421 1633 455
rect 1539 387 1547 421
rect 1581 387 1633 421
rect 1539 360 1633 387
rect 1663 557 1757 584
rect 1663 523 1715 557
rect 1749 523 1757 557
rect 1663 489 1757 523
rect 2379 557 2473 584
rect 2379 523 2387 557
rect 2421 523 2473 557
rect 1663 455 1715 489
rect 1749 455 1757 489
rect 2379 489 2473 523
rect 1663 444 1757 455
rect 2043 444 2137 470
rect 1663 421 1801 444
rect 1663 387 1715 421
rect 1749 387 1801 421
rect 1663 360 1801 387
rect 1831 419 1969 444
rect 1831 385 1883 419
rect 1917 385 1969 419
rect 1831 360 1969 385
rect 1999 432 2137 444
rect 1999 398 2051 432
rect 2085 398 2137 432
rect 1999 360 2137 398
rect 2167 432 2261 470
rect 2167 398 2219 432
rect 2253 398 2261 432
rect 2167 360 2261 398
rect 2379 455 2387 489
rect 2421 455 2473 489
rect 2379 421 2473 455
rect 2379 387 2387 421
rect 2421 387 2473 421
rect 2379 360 2473 387
rect 2503 557 2597 584
rect 2503 523 2555 557
rect 2589 523 2597 557
rect 2503 489 2597 523
rect 2503 455 2555 489
rect 2589 455 2597 489
rect 2503 421 2597 455
rect 2503 387 2555 421
rect 2589 387 2597 421
rect 2503 360 2597 387
<< ndiffc >>
rect 35 159 69 193
rect 203 159 237 193
rect 371 159 405 193
rect 539 169 573 203
rect 707 169 741 203
rect 875 169 909 203
rect 1043 169 1077 203
rect 1211 171 1245 205
rect 1211 103 1245 137
rect 1379 171 1413 205
rect 1379 103 1413 137
rect 1547 171 1581 205
rect 1715 169 1749 203
rect 1883 169 1917 203
rect 2051 169 2085 203
rect 2219 169 2253 203
rect 2387 171 2421 205
rect 1547 103 1581 137
rect 2387 103 2421 137
rect 2555 171 2589 205
rect 2555 103 2589 137
<< pdiffc >>
rect 35 461 69 495
rect 35 393 69 427
rect 203 461 237 495
rect 203 393 237 427
rect 371 461 405 495
rect 1211 523 1245 557
rect 1211 455 1245 489
rect 371 393 405 427
rect 707 385 741 419
rect 875 385 909 419
rect 1043 385 1077 419
rect 1211 387 1245 421
rect 1379 523 1413 557
rect 1379 455 1413 489
rect 1379 387 1413 421
rect 1547 523 1581 557
rect 1547 455 1581 489
rect 1547 387 1581 421
rect 1715 523 1749 557
rect 2387 523 2421 557
rect 1715 455 1749 489
rect 1715 387 1749 421
rect 1883 385 1917 419
rect 2051 398 2085 432
rect 2219 398 2253 432
rect 2387 455 2421 489
rect 2387 387 2421 421
rect 2555 523 2589 557
rect 2555 455 2589 489
rect 2555 387 2589 421
<< poly >>
rect 1297 584 1327 610
rect 1633 584 1663 610
rect 2473 584 2503 610
rect 121 528 151 554
rect 289 528 319 554
rect 793 444 823 470
rect 961 444 991 470
rect 1129 444 1159 470
rect 2137 470 2167 496
rect 1801 444 1831 470
rect 1969 444 1999 470
rect 121 316 151 360
rect 289 316 319 360
rect 793 316 823 360
rect 961 316 991 360
rect 1129 316 1159 360
rect 1297 316 1327 360
rect 1633 316 1663 360
rect 1801 316 1831 360
rect 1969 316 1999 360
rect 2137 316 2167 360
rect 2473 316 2503 360
rect 109 300 163 316
rect 109 266 119 300
rect 153 266 163 300
rect 109 250 163 266
rect 277 300 331 316
rect 277 266 287 300
rect 321 266 331 300
rect 277 250 331 266
rect 613 300 667 316
rect 613 266 623 300
rect 657 266 667 300
rect 613 250 667 266
rect 781 300 835 316
rect 781 266 791 300
rect 825 266 835 300
rect 781 250 835 266
rect 949 300 1003 316
rect 949 266 959 300
rect 993 266 1003 300
rect 949 250 1003 266
rect 1117 300 1171 316
rect 1117 266 1127 300
rect 1161 266 1171 300
rect 1117 250 1171 266
rect 1285 300 1339 316
rect 1285 266 1295 300
rect 1329 266 1339 300
rect 1285 250 1339 266
rect 1453 300 1507 316
rect 1453 266 1463 300
rect 1497 266 1507 300
rect 1453 250 1507 266
rect 1621 300 1675 316
rect 1621 266 1631 300
rect 1665 266 1675 300
rect 1621 250 1675 266
rect 1789 300 1843 316
rect 1789 266 1799 300
rect 1833 266 1843 300
rect 1789 250 1843 266
rect 1957 300 2011 316
rect 1957 266 1967 300
rect 2001 266 2011 300
rect 1957 250 2011 266
rect 2125 300 2179 316
rect 2125 266 2135 300
rect 2169 266 2179 300
rect 2125 250 2179 266
rect 2461 300 2515 316
rect 2461 266 2471 300
rect 2505 266 2515 300
rect 2461 250 2515 266
rect 121 228 151 250
rect 289 228 319 250
rect 625 228 655 250
rect 793 228 823 250
rect 1129 228 1159 250
rect 1297 228 1327 250
rect 1465 228 1495 250
rect 1633 228 1663 250
rect 1969 228 1999 250
rect 2137 228 2167 250
rect 2473 228 2503 250
rect 121 98 151 124
rect 289 98 319 124
rect 625 118 655 144
rect 793 118 823 144
rect 1129 118 1159 144
rect 1633 118 1663 144
rect 1969 118 1999 144
rect 2137 118 2167 144
rect 1297 54 1327 80
rect 1465 54 1495 80
rect 2473 54 2503 80
<< polycont >>
rect 119 266 153 300
rect 287 266 321 300
rect 623 266 657 300
rect 791 266 825 300
rect 959 266 993 300
rect 1127 266 1161 300
rect 1295 266 1329 300
rect 1463 266 1497 300
rect 1631 266 1665 300
rect 1799 266 1833 300
rect 1967 266 2001 300
rect 2135 266 2169 300
rect 2471 266 2505 300
<< locali >>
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
rect 1889 649 1951 683
rect 1985 649 2047 683
rect 2081 649 2143 683
rect 2177 649 2239 683
rect 2273 649 2335 683
rect 2369 649 2431 683
rect 2465 649 2527 683
rect 2561 649 2623 683
rect 2657 649 2688 683
rect 35 495 69 522
rect 35 427 69 461
rect 35 374 69 393
rect 203 495 237 649
rect 1211 557 1245 649
rect 203 427 237 461
rect 203 377 237 393
rect 371 495 405 522
rect 371 448 405 461
rect 371 340 405 393
rect 707 419 741 522
rect 707 374 741 385
rect 875 419 909 488
rect 875 340 909 385
rect 1043 419 1077 522
rect 1043 374 1077 385
rect 1211 489 1245 523
rect 1211 421 1245 455
rect 1211 371 1245 387
rect 1379 557 1413 573
rect 1379 489 1413 523
rect 1379 421 1413 455
rect 1379 374 1413 387
rect 1547 557 1581 573
rect 1547 489 1581 523
rect 1547 421 1581 455
rect 1547 374 1581 387
rect 1715 557 1749 573
rect 1715 522 1749 523
rect 1715 421 1749 455
rect 1715 340 1749 387
rect 1883 419 1917 522
rect 1883 374 1917 385
rect 2051 432 2085 649
rect 2387 557 2421 573
rect 2051 382 2085 398
rect 2219 432 2253 522
rect 2219 374 2253 398
rect 2387 489 2421 523
rect 2387 421 2421 455
rect 2387 374 2421 387
rect 2555 557 2589 649
rect 2555 489 2589 523
rect 2555 421 2589 455
rect 2555 371 2589 387
rect 103 266 119 300
rect 153 266 169 300
rect 271 266 287 300
rect 321 266 337 300
rect 607 266 623 300
rect 657 266 673 300
rect 775 266 791 300
rect 825 266 841 300
rect 943 266 959 300
rect 993 266 1009 300
rect 1111 266 1127 300
rect 1161 266 1177 300
rect 1279 266 1295 300
rect 1329 266 1345 300
rect 1447 266 1463 300
rect 1497 266 1513 300
rect 1615 266 1631 300
rect 1665 266 1681 300
rect 1783 266 1799 300
rect 1833 266 1849 300
rect 1951 266 1967 300
rect 2001 266 2017 300
rect 2119 266 2135 300
rect 2169 266 2185 300
rect 2455 266 2471 300
rect 2505 266 2521 300
rect 35 193 69 226
rect 35 152 69 159
rect 203 193 237 209
rect 203 17 237 159
rect 371 118 405 159
rect 539 118 573 169
rect 707 118 741 169
rect 875 118 909 169
rect 1043 118 1077 169
rect 1211 205 1245 221
rect 1211 137 1245 171
rect 1211 17 1245 103
rect 1379 137 1413 171
rect 1379 87 1413 103
rect 1547 137 1581 171
rect 1715 118 1749 169
rect 1883 118 1917 169
rect 2051 203 2085 219
rect 1547 87 1581 103
rect 2051 17 2085 169
rect 2219 118 2253 169
rect 2387 137 2421 171
rect 2387 87 2421 103
rect 2555 205 2589 221
rect 2555 137 2589 171
rect 2555 17 2589 103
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
rect 1889 -17 1951 17
rect 1985 -17 2047 17
rect 2081 -17 2143 17
rect 2177 -17 2239 17
rect 2273 -17 2335 17
rect 2369 -17 2431 17
rect 2465 -17 2527 17
rect 2561 -17 2623 17
rect 2657 -17 2688 17
<< viali >>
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
rect 1951 649 1985 683
rect 2047 649 2081 683
rect 2143 649 2177 683
rect 2239 649 2273 683
rect 2335 649 2369 683
rect 2431 649 2465 683
rect 2527 649 2561 683
rect 2623 649 2657 683
rect 371 427 405 448
rect 371 414 405 427
rect 35 340 69 374
rect 707 340 741 374
rect 875 488 909 522
rect 1043 340 1077 374
rect 1379 340 1413 374
rect 1547 340 1581 374
rect 1715 489 1749 522
rect 1715 488 1749 489
rect 1883 340 1917 374
rect 2219 340 2253 374
rect 2387 340 2421 374
rect 119 266 153 300
rect 287 266 321 300
rect 623 266 657 300
rect 791 266 825 300
rect 959 266 993 300
rect 1127 266 1161 300
rect 1295 266 1329 300
rect 1463 266 1497 300
rect 1631 266 1665 300
rect 1799 266 1833 300
rect 1967 266 2001 300
rect 2135 266 2169 300
rect 2471 266 2505 300
rect 35 118 69 152
rect 371 193 405 226
rect 371 192 405 193
rect 539 203 573 226
rect 539 192 573 203
rect 707 203 741 226
rect 707 192 741 203
rect 875 203 909 226
rect 875 192 909 203
rect 1043 203 1077 226
rect 1043 192 1077 203
rect 1379 205 1413 226
rect 1379 192 1413 205
rect 1547 205 1581 226
rect 1547 192 1581 205
rect 1715 203 1749 226
rect 1715 192 1749 203
rect 1883 203 1917 226
rect 1883 192 1917 203
rect 2219 203 2253 226
rect 2219 192 2253 203
rect 2387 205 2421 226
rect 2387 192 2421 205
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
rect 1951 -17 1985 17
rect 2047 -17 2081 17
rect 2143 -17 2177 17
rect 2239 -17 2273 17
rect 2335 -17 2369 17
rect 2431 -17 2465 17
rect 2527 -17 2561 17
rect 2623 -17 2657 17
<< metal1 >>
rect 0 683 2688 714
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
rect 1889 649 1951 683
rect 1985 649 2047 683
rect 2081 649 2143 683
rect 2177 649 2239 683
rect 2273 649 2335 683
rect 2369 649 2431 683
rect 2465 649 2527 683
rect 2561 649 2623 683
rect 2657 649 2688 683
rect 0 618 2688 649
rect 698 531 750 537
rect 869 522 915 534
rect 869 519 875 522
rect 750 491 875 519
rect 698 473 750 479
rect 869 488 875 491
rect 909 519 915 522
rect 1286 531 1338 537
rect 909 491 1286 519
rect 909 488 915 491
rect 869 476 915 488
rect 1286 473 1338 479
rect 1538 531 1590 537
rect 1709 522 1755 534
rect 1709 519 1715 522
rect 1590 491 1715 519
rect 1538 473 1590 479
rect 1709 488 1715 491
rect 1749 519 1755 522
rect 2126 531 2178 537
rect 1749 491 2126 519
rect 1749 488 1755 491
rect 1709 476 1755 488
rect 2462 531 2514 537
rect 2178 491 2462 519
rect 2126 473 2178 479
rect 2462 473 2514 479
rect 362 457 414 463
rect 782 457 834 463
rect 414 417 782 445
rect 362 399 414 405
rect 1454 457 1506 463
rect 834 417 1454 445
rect 782 399 834 405
rect 1790 457 1842 463
rect 1506 417 1790 445
rect 1454 399 1506 405
rect 1790 399 1842 405
rect 26 383 78 389
rect 26 325 78 331
rect 530 383 582 389
rect 701 374 747 386
rect 701 371 707 374
rect 582 343 707 371
rect 530 325 582 331
rect 701 340 707 343
rect 741 340 747 374
rect 701 328 747 340
rect 1034 383 1086 389
rect 1034 325 1086 331
rect 1118 371 1170 389
rect 1370 383 1422 389
rect 1118 343 1370 371
rect 110 300 162 315
rect 110 266 119 300
rect 153 266 162 300
rect 110 223 162 266
rect 278 309 330 315
rect 278 251 330 257
rect 614 309 666 315
rect 614 251 666 257
rect 782 309 834 315
rect 782 251 834 257
rect 950 309 1002 315
rect 950 251 1002 257
rect 1118 300 1170 343
rect 1541 374 1587 386
rect 1541 371 1547 374
rect 1422 343 1547 371
rect 1370 325 1422 331
rect 1541 340 1547 343
rect 1581 340 1587 374
rect 1541 328 1587 340
rect 1874 383 1926 389
rect 1874 325 1926 331
rect 2210 383 2262 389
rect 2210 325 2262 331
rect 2378 383 2430 389
rect 2378 325 2430 331
rect 1118 266 1127 300
rect 1161 266 1170 300
rect 1118 251 1170 266
rect 1286 309 1338 315
rect 1286 251 1338 257
rect 1454 309 1506 315
rect 1454 251 1506 257
rect 1622 309 1674 315
rect 1622 251 1674 257
rect 1790 309 1842 315
rect 1790 251 1842 257
rect 1958 300 2010 315
rect 1958 266 1967 300
rect 2001 266 2010 300
rect 362 235 414 241
rect 110 195 304 223
rect 110 177 162 195
rect 362 177 414 183
rect 530 235 582 241
rect 530 177 582 183
rect 698 235 750 241
rect 698 177 750 183
rect 869 226 915 238
rect 869 192 875 226
rect 909 223 915 226
rect 1034 235 1086 241
rect 909 195 1034 223
rect 909 192 915 195
rect 869 180 915 192
rect 1034 177 1086 183
rect 1370 235 1422 241
rect 1370 177 1422 183
rect 1538 235 1590 241
rect 1538 177 1590 183
rect 1709 226 1755 238
rect 1709 192 1715 226
rect 1749 223 1755 226
rect 1874 235 1926 241
rect 1749 195 1874 223
rect 1749 192 1755 195
rect 1709 180 1755 192
rect 1874 177 1926 183
rect 1958 223 2010 266
rect 2126 309 2178 315
rect 2126 251 2178 257
rect 2462 309 2514 315
rect 2462 251 2514 257
rect 2210 235 2262 241
rect 1958 195 2210 223
rect 1958 177 2010 195
rect 2210 177 2262 183
rect 2378 235 2430 241
rect 2378 177 2430 183
rect 26 161 78 167
rect 278 161 330 167
rect 78 121 278 149
rect 26 103 78 109
rect 614 161 666 167
rect 330 121 614 149
rect 278 103 330 109
rect 950 161 1002 167
rect 666 121 950 149
rect 614 103 666 109
rect 1622 161 1674 167
rect 1002 121 1622 149
rect 950 103 1002 109
rect 1622 103 1674 109
rect 0 17 2688 48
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
rect 1889 -17 1951 17
rect 1985 -17 2047 17
rect 2081 -17 2143 17
rect 2177 -17 2239 17
rect 2273 -17 2335 17
rect 2369 -17 2431 17
rect 2465 -17 2527 17
rect 2561 -17 2623 17
rect 2657 -17 2688 17
rect 0 -48 2688 -17
<< via1 >>
rect 698 479 750 531
rect 1286 479 1338 531
rect 1538 479 1590 531
rect 2126 479 2178 531
rect 2462 479 2514 531
rect 362 448 414 457
rect 362 414 371 448
rect 371 414 405 448
rect 405 414 414 448
rect 362 405 414 414
rect 782 405 834 457
rect 1454 405 1506 457
rect 1790 405 1842 457
rect 26 374 78 383
rect 26 340 35 374
rect 35 340 69 374
rect 69 340 78 374
rect 26 331 78 340
rect 530 331 582 383
rect 1034 374 1086 383
rect 1034 340 1043 374
rect 1043 340 1077 374
rect 1077 340 1086 374
rect 1034 331 1086 340
rect 1370 374 1422 383
rect 278 300 330 309
rect 278 266 287 300
rect 287 266 321 300
rect 321 266 330 300
rect 278 257 330 266
rect 614 300 666 309
rect 614 266 623 300
rect 623 266 657 300
rect 657 266 666 300
rect 614 257 666 266
rect 782 300 834 309
rect 782 266 791 300
rect 791 266 825 300
rect 825 266 834 300
rect 782 257 834 266
rect 950 300 1002 309
rect 950 266 959 300
rect 959 266 993 300
rect 993 266 1002 300
rect 950 257 1002 266
rect 1370 340 1379 374
rect 1379 340 1413 374
rect 1413 340 1422 374
rect 1370 331 1422 340
rect 1874 374 1926 383
rect 1874 340 1883 374
rect 1883 340 1917 374
rect 1917 340 1926 374
rect 1874 331 1926 340
rect 2210 374 2262 383
rect 2210 340 2219 374
rect 2219 340 2253 374
rect 2253 340 2262 374
rect 2210 331 2262 340
rect 2378 374 2430 383
rect 2378 340 2387 374
rect 2387 340 2421 374
rect 2421 340 2430 374
rect 2378 331 2430 340
rect 1286 300 1338 309
rect 1286 266 1295 300
rect 1295 266 1329 300
rect 1329 266 1338 300
rect 1286 257 1338 266
rect 1454 300 1506 309
rect 1454 266 1463 300
rect 1463 266 1497 300
rect 1497 266 1506 300
rect 1454 257 1506 266
rect 1622 300 1674 309
rect 1622 266 1631 300
rect 1631 266 1665 300
rect 1665 266 1674 300
rect 1622 257 1674 266
rect 1790 300 1842 309
rect 1790 266 1799 300
rect 1799 266 1833 300
rect 1833 266 1842 300
rect 1790 257 1842 266
rect 362 226 414 235
rect 362 192 371 226
rect 371 192 405 226
rect 405 192 414 226
rect 362 183 414 192
rect 530 226 582 235
rect 530 192 539 226
rect 539 192 573 226
rect 573 192 582 226
rect 530 183 582 192
rect 698 226 750 235
rect 698 192 707 226
rect 707 192 741 226
rect 741 192 750 226
rect 698 183 750 192
rect 1034 226 1086 235
rect 1034 192 1043 226
rect 1043 192 1077 226
rect 1077 192 1086 226
rect 1034 183 1086 192
rect 1370 226 1422 235
rect 1370 192 1379 226
rect 1379 192 1413 226
rect 1413 192 1422 226
rect 1370 183 1422 192
rect 1538 226 1590 235
rect 1538 192 1547 226
rect 1547 192 1581 226
rect 1581 192 1590 226
rect 1538 183 1590 192
rect 1874 226 1926 235
rect 1874 192 1883 226
rect 1883 192 1917 226
rect 1917 192 1926 226
rect 1874 183 1926 192
rect 2126 300 2178 309
rect 2126 266 2135 300
rect 2135 266 2169 300
rect 2169 266 2178 300
rect 2126 257 2178 266
rect 2462 300 2514 309
rect 2462 266 2471 300
rect 2471 266 2505 300
rect 2505 266 2514 300
rect 2462 257 2514 266
rect 2210 226 2262 235
rect 2210 192 2219 226
rect 2219 192 2253 226
rect 2253 192 2262 226
rect 2210 183 2262 192
rect 2378 226 2430 235
rect 2378 192 2387 226
rect 2387 192 2421 226
rect 2421 192 2430 226
rect 2378 183 2430 192
rect 26 152 78 161
rect 26 118 35 152
rect 35 118 69 152
rect 69 118 78 152
rect 26 109 78 118
rect 278 109 330 161
rect 614 109 666 161
rect 950 109 1002 161
rect 1622 109 1674 161
<< metal2 >>
rect 698 531 750 537
rect 362 457 414 463
rect 26 383 78 389
rect 26 161 78 331
rect 26 103 78 109
rect 278 309 330 315
rect 278 161 330 257
rect 362 235 414 405
rect 362 177 414 183
rect 530 383 582 389
rect 530 235 582 331
rect 530 177 582 183
rect 614 309 666 315
rect 278 103 330 109
rect 614 161 666 257
rect 698 235 750 479
rect 1286 531 1338 537
rect 782 457 834 463
rect 782 309 834 405
rect 1034 383 1086 389
rect 782 251 834 257
rect 950 309 1002 315
rect 698 177 750 183
rect 614 103 666 109
rect 950 161 1002 257
rect 1034 235 1086 331
rect 1286 309 1338 479
rect 1538 531 1590 537
rect 1454 457 1506 463
rect 1286 251 1338 257
rect 1370 383 1422 389
rect 1034 177 1086 183
rect 1370 235 1422 331
rect 1454 309 1506 405
rect 1454 251 1506 257
rect 1370 177 1422 183
rect 1538 235 1590 479
rect 2126 531 2178 537
rect 1790 457 1842 463
rect 1538 177 1590 183
rect 1622 309 1674 315
rect 950 103 1002 109
rect 1622 161 1674 257
rect 1790 309 1842 405
rect 1790 251 1842 257
rect 1874 383 1926 389
rect 1874 235 1926 331
rect 2126 309 2178 479
rect 2462 531 2514 537
rect 2126 251 2178 257
rect 2210 383 2262 389
rect 1874 177 1926 183
rect 2210 235 2262 331
rect 2210 177 2262 183
rect 2378 383 2430 389
rect 2378 235 2430 331
rect 2462 309 2514 479
rect 2462 251 2514 257
rect 2378 177 2430 183
rect 1622 103 1674 109
<< labels >>
rlabel metal1 110 177 162 315 0 CLK
port 1 nsew clock input
rlabel metal1 556 343 724 371 0 D
port 2 nsew signal input
rlabel metal1 2421 325 2430 331 0 Q
port 3 nsew signal output
rlabel metal1 321 254 327 257 0 CKB
rlabel metal1 825 254 831 257 0 CKP
rlabel metal1 1121 254 1167 312 0 m2
rlabel metal1 1329 254 1335 257 0 m1
rlabel metal1 1961 254 2007 312 0 s2
rlabel metal1 2169 254 2175 257 0 s1
rlabel metal1 869 180 915 238 0 m3
rlabel metal1 1709 180 1755 238 0 s3
rlabel metal1 0 -48 2688 48 0 VGND
port 4 nsew ground bidirectional
rlabel metal1 0 618 2688 714 0 VPWR
port 5 nsew power bidirectional
rlabel nwell 0 617 2688 666 0 VPB
port 6 nsew power bidirectional
rlabel pwell 0 0 2688 49 0 VNB
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2688 666
string MASKHINTS_NPC 0 246 2688 320
string MASKHINTS_NSDM 0 54 2688 254
string MASKHINTS_PSDM 0 334 2688 610
string us_drive 1
string us_function msdff
string us_template hs333
<< end >>
