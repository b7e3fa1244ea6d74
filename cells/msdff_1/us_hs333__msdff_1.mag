magic
tech sky130A
magscale 1 2
timestamp 1797400481
<< checkpaint >>
rect -1298 -944 3890 1974
rect -1260 -1308 3852 -944
<< nwell >>
rect -38 316 2630 714
<< pwell >>
rect 0 0 2592 49
<< nmos >>
rect 117 124 147 228
rect 277 124 307 228
rect 597 144 627 228
rect 757 144 787 228
rect 1077 144 1107 228
rect 1237 80 1267 228
rect 1397 80 1427 228
rect 1557 144 1587 228
rect 1877 144 1907 228
rect 2037 144 2067 228
rect 2357 80 2387 228
<< pmos >>
rect 117 360 147 528
rect 277 360 307 528
rect 757 360 787 444
rect 917 360 947 444
rect 1077 360 1107 444
rect 1237 360 1267 584
rect 1557 360 1587 584
rect 1717 360 1747 444
rect 1877 360 1907 444
rect 2037 360 2067 470
rect 2357 360 2387 584
<< ndiff >>
rect 27 193 117 228
rect 27 159 35 193
rect 69 159 117 193
rect 27 124 117 159
rect 147 193 277 228
rect 147 159 195 193
rect 229 159 277 193
rect 147 124 277 159
rect 307 193 397 228
rect 307 159 355 193
rect 389 159 397 193
rect 307 124 397 159
rect 507 203 597 228
rect 507 169 515 203
rect 549 169 597 203
rect 507 144 597 169
rect 627 203 757 228
rect 627 169 675 203
rect 709 169 757 203
rect 627 144 757 169
rect 787 203 877 228
rect 787 169 835 203
rect 869 169 877 203
rect 787 144 877 169
rect 987 203 1077 228
rect 987 169 995 203
rect 1029 169 1077 203
rect 987 144 1077 169
rect 1107 205 1237 228
rect 1107 171 1155 205
rect 1189 171 1237 205
rect 1107 144 1237 171
rect 1147 137 1237 144
rect 1147 103 1155 137
rect 1189 103 1237 137
rect 1147 80 1237 103
rect 1267 205 1397 228
rect 1267 171 1315 205
rect 1349 171 1397 205
rect 1267 137 1397 171
rect 1267 103 1315 137
rect 1349 103 1397 137
rect 1267 80 1397 103
rect 1427 205 1557 228
rect 1427 171 1475 205
rect 1509 171 1557 205
rect 1427 144 1557 171
rect 1587 203 1677 228
rect 1587 169 1635 203
rect 1669 169 1677 203
rect 1587 144 1677 169
rect 1787 203 1877 228
rect 1787 169 1795 203
rect 1829 169 1877 203
rect 1787 144 1877 169
rect 1907 203 2037 228
rect 1907 169 1955 203
rect 1989 169 2037 203
rect 1907 144 2037 169
rect 2067 203 2157 228
rect 2067 169 2115 203
rect 2149 169 2157 203
rect 2067 144 2157 169
rect 2267 205 2357 228
rect 2267 171 2275 205
rect 2309 171 2357 205
rect 1427 137 1517 144
rect 1427 103 1475 137
rect 1509 103 1517 137
rect 2267 137 2357 171
rect 1427 80 1517 103
rect 2267 103 2275 137
rect 2309 103 2357 137
rect 2267 80 2357 103
rect 2387 205 2477 228
rect 2387 171 2435 205
rect 2469 171 2477 205
rect 2387 137 2477 171
rect 2387 103 2435 137
rect 2469 103 2477 137
rect 2387 80 2477 103
<< pdiff >>
rect 1147 557 1237 584
rect 27 495 117 528
rect 27 461 35 495
rect 69 461 117 495
rect 27 427 117 461
rect 27 393 35 427
rect 69 393 117 427
rect 27 360 117 393
rect 147 495 277 528
rect 147 461 195 495
rect 229 461 277 495
rect 147 427 277 461
rect 147 393 195 427
rect 229 393 277 427
rect 147 360 277 393
rect 307 495 397 528
rect 307 461 355 495
rect 389 461 397 495
rect 1147 523 1155 557
rect 1189 523 1237 557
rect 1147 489 1237 523
rect 307 427 397 461
rect 1147 455 1155 489
rect 1189 455 1237 489
rect 1147 444 1237 455
rect 307 393 355 427
rect 389 393 397 427
rect 307 360 397 393
rect 667 419 757 444
rect 667 385 675 419
rect 709 385 757 419
rect 667 360 757 385
rect 787 419 917 444
rect 787 385 835 419
rect 869 385 917 419
rect 787 360 917 385
rect 947 419 1077 444
rect 947 385 995 419
rect 1029 385 1077 419
rect 947 360 1077 385
rect 1107 421 1237 444
rect 1107 387 1155 421
rect 1189 387 1237 421
rect 1107 360 1237 387
rect 1267 557 1357 584
rect 1267 523 1315 557
rect 1349 523 1357 557
rect 1267 489 1357 523
rect 1267 455 1315 489
rect 1349 455 1357 489
rect 1267 421 1357 455
rect 1267 387 1315 421
rect 1349 387 1357 421
rect 1267 360 1357 387
rect 1467 557 1557 584
rect 1467 523 1475 557
rect 1509 523 1557 557
rect 1467 489 1557 523
rect 1467 455 1475 489
rect 1509 455 1557 489
rect 1467 421 1557 455
rect 1467 387 1475 421
rect 1509 387 1557 421
rect 1467 360 1557 387
rect 1587 557 1677 584
rect 1587 523 1635 557
rect 1669 523 1677 557
rect 1587 489 1677 523
rect 2267 557 2357 584
rect 2267 523 2275 557
rect 2309 523 2357 557
rect 1587 455 1635 489
rect 1669 455 1677 489
rect 2267 489 2357 523
rect 1587 444 1677 455
rect 1947 444 2037 470
rect 1587 421 1717 444
rect 1587 387 1635 421
rect 1669 387 1717 421
rect 1587 360 1717 387
rect 1747 419 1877 444
rect 1747 385 1795 419
rect 1829 385 1877 419
rect 1747 360 1877 385
rect 1907 432 2037 444
rect 1907 398 1955 432
rect 1989 398 2037 432
rect 1907 360 2037 398
rect 2067 432 2157 470
rect 2067 398 2115 432
rect 2149 398 2157 432
rect 2067 360 2157 398
rect 2267 455 2275 489
rect 2309 455 2357 489
rect 2267 421 2357 455
rect 2267 387 2275 421
rect 2309 387 2357 421
rect 2267 360 2357 387
rect 2387 557 2477 584
rect 2387 523 2435 557
rect 2469 523 2477 557
rect 2387 489 2477 523
rect 2387 455 2435 489
rect 2469 455 2477 489
rect 2387 421 2477 455
rect 2387 387 2435 421
rect 2469 387 2477 421
rect 2387 360 2477 387
<< ndiffc >>
rect 35 159 69 193
rect 195 159 229 193
rect 355 159 389 193
rect 515 169 549 203
rect 675 169 709 203
rect 835 169 869 203
rect 995 169 1029 203
rect 1155 171 1189 205
rect 1155 103 1189 137
rect 1315 171 1349 205
rect 1315 103 1349 137
rect 1475 171 1509 205
rect 1635 169 1669 203
rect 1795 169 1829 203
rect 1955 169 1989 203
rect 2115 169 2149 203
rect 2275 171 2309 205
rect 1475 103 1509 137
rect 2275 103 2309 137
rect 2435 171 2469 205
rect 2435 103 2469 137
<< pdiffc >>
rect 35 461 69 495
rect 35 393 69 427
rect 195 461 229 495
rect 195 393 229 427
rect 355 461 389 495
rect 1155 523 1189 557
rect 1155 455 1189 489
rect 355 393 389 427
rect 675 385 709 419
rect 835 385 869 419
rect 995 385 1029 419
rect 1155 387 1189 421
rect 1315 523 1349 557
rect 1315 455 1349 489
rect 1315 387 1349 421
rect 1475 523 1509 557
rect 1475 455 1509 489
rect 1475 387 1509 421
rect 1635 523 1669 557
rect 2275 523 2309 557
rect 1635 455 1669 489
rect 1635 387 1669 421
rect 1795 385 1829 419
rect 1955 398 1989 432
rect 2115 398 2149 432
rect 2275 455 2309 489
rect 2275 387 2309 421
rect 2435 523 2469 557
rect 2435 455 2469 489
rect 2435 387 2469 421
<< poly >>
rect 1237 584 1267 610
rect 1557 584 1587 610
rect 2357 584 2387 610
rect 117 528 147 554
rect 277 528 307 554
rect 757 444 787 470
rect 917 444 947 470
rect 1077 444 1107 470
rect 2037 470 2067 496
rect 1717 444 1747 470
rect 1877 444 1907 470
rect 117 316 147 360
rect 277 316 307 360
rect 757 316 787 360
rect 917 316 947 360
rect 1077 316 1107 360
rect 1237 316 1267 360
rect 1557 316 1587 360
rect 1717 316 1747 360
rect 1877 316 1907 360
rect 2037 316 2067 360
rect 2357 316 2387 360
rect 105 300 159 316
rect 105 266 115 300
rect 149 266 159 300
rect 105 250 159 266
rect 265 300 319 316
rect 265 266 275 300
rect 309 266 319 300
rect 265 250 319 266
rect 585 300 639 316
rect 585 266 595 300
rect 629 266 639 300
rect 585 250 639 266
rect 745 300 799 316
rect 745 266 755 300
rect 789 266 799 300
rect 745 250 799 266
rect 905 300 959 316
rect 905 266 915 300
rect 949 266 959 300
rect 905 250 959 266
rect 1065 300 1119 316
rect 1065 266 1075 300
rect 1109 266 1119 300
rect 1065 250 1119 266
rect 1225 300 1279 316
rect 1225 266 1235 300
rect 1269 266 1279 300
rect 1225 250 1279 266
rect 1385 300 1439 316
rect 1385 266 1395 300
rect 1429 266 1439 300
rect 1385 250 1439 266
rect 1545 300 1599 316
rect 1545 266 1555 300
rect 1589 266 1599 300
rect 1545 250 1599 266
rect 1705 300 1759 316
rect 1705 266 1715 300
rect 1749 266 1759 300
rect 1705 250 1759 266
rect 1865 300 1919 316
rect 1865 266 1875 300
rect 1909 266 1919 300
rect 1865 250 1919 266
rect 2025 300 2079 316
rect 2025 266 2035 300
rect 2069 266 2079 300
rect 2025 250 2079 266
rect 2345 300 2399 316
rect 2345 266 2355 300
rect 2389 266 2399 300
rect 2345 250 2399 266
rect 117 228 147 250
rect 277 228 307 250
rect 597 228 627 250
rect 757 228 787 250
rect 1077 228 1107 250
rect 1237 228 1267 250
rect 1397 228 1427 250
rect 1557 228 1587 250
rect 1877 228 1907 250
rect 2037 228 2067 250
rect 2357 228 2387 250
rect 117 98 147 124
rect 277 98 307 124
rect 597 118 627 144
rect 757 118 787 144
rect 1077 118 1107 144
rect 1557 118 1587 144
rect 1877 118 1907 144
rect 2037 118 2067 144
rect 1237 54 1267 80
rect 1397 54 1427 80
rect 2357 54 2387 80
<< polycont >>
rect 115 266 149 300
rect 275 266 309 300
rect 595 266 629 300
rect 755 266 789 300
rect 915 266 949 300
rect 1075 266 1109 300
rect 1235 266 1269 300
rect 1395 266 1429 300
rect 1555 266 1589 300
rect 1715 266 1749 300
rect 1875 266 1909 300
rect 2035 266 2069 300
rect 2355 266 2389 300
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
rect 2561 649 2592 683
rect 35 495 69 522
rect 35 427 69 461
rect 35 374 69 393
rect 195 495 229 649
rect 1155 557 1189 649
rect 195 427 229 461
rect 195 377 229 393
rect 355 495 389 522
rect 355 448 389 461
rect 355 340 389 393
rect 675 419 709 522
rect 675 374 709 385
rect 835 419 869 488
rect 835 340 869 385
rect 995 419 1029 522
rect 995 374 1029 385
rect 1155 489 1189 523
rect 1155 421 1189 455
rect 1155 371 1189 387
rect 1315 557 1349 573
rect 1315 489 1349 523
rect 1315 421 1349 455
rect 1315 374 1349 387
rect 1475 557 1509 573
rect 1475 489 1509 523
rect 1475 421 1509 455
rect 1475 374 1509 387
rect 1635 557 1669 573
rect 1635 522 1669 523
rect 1635 421 1669 455
rect 1635 340 1669 387
rect 1795 419 1829 522
rect 1795 374 1829 385
rect 1955 432 1989 649
rect 2275 557 2309 573
rect 1955 382 1989 398
rect 2115 432 2149 522
rect 2115 374 2149 398
rect 2275 489 2309 523
rect 2275 421 2309 455
rect 2275 374 2309 387
rect 2435 557 2469 649
rect 2435 489 2469 523
rect 2435 421 2469 455
rect 2435 371 2469 387
rect 99 266 115 300
rect 149 266 165 300
rect 259 266 275 300
rect 309 266 325 300
rect 579 266 595 300
rect 629 266 645 300
rect 739 266 755 300
rect 789 266 805 300
rect 899 266 915 300
rect 949 266 965 300
rect 1059 266 1075 300
rect 1109 266 1125 300
rect 1219 266 1235 300
rect 1269 266 1285 300
rect 1379 266 1395 300
rect 1429 266 1445 300
rect 1539 266 1555 300
rect 1589 266 1605 300
rect 1699 266 1715 300
rect 1749 266 1765 300
rect 1859 266 1875 300
rect 1909 266 1925 300
rect 2019 266 2035 300
rect 2069 266 2085 300
rect 2339 266 2355 300
rect 2389 266 2405 300
rect 35 193 69 226
rect 35 152 69 159
rect 195 193 229 209
rect 195 17 229 159
rect 355 118 389 159
rect 515 118 549 169
rect 675 118 709 169
rect 835 118 869 169
rect 995 118 1029 169
rect 1155 205 1189 221
rect 1155 137 1189 171
rect 1155 17 1189 103
rect 1315 137 1349 171
rect 1315 87 1349 103
rect 1475 137 1509 171
rect 1635 118 1669 169
rect 1795 118 1829 169
rect 1955 203 1989 219
rect 1475 87 1509 103
rect 1955 17 1989 169
rect 2115 118 2149 169
rect 2275 137 2309 171
rect 2275 87 2309 103
rect 2435 205 2469 221
rect 2435 137 2469 171
rect 2435 17 2469 103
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
rect 2561 -17 2592 17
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
rect 355 427 389 448
rect 355 414 389 427
rect 35 340 69 374
rect 675 340 709 374
rect 835 488 869 522
rect 995 340 1029 374
rect 1315 340 1349 374
rect 1475 340 1509 374
rect 1635 489 1669 522
rect 1635 488 1669 489
rect 1795 340 1829 374
rect 2115 340 2149 374
rect 2275 340 2309 374
rect 115 266 149 300
rect 275 266 309 300
rect 595 266 629 300
rect 755 266 789 300
rect 915 266 949 300
rect 1075 266 1109 300
rect 1235 266 1269 300
rect 1395 266 1429 300
rect 1555 266 1589 300
rect 1715 266 1749 300
rect 1875 266 1909 300
rect 2035 266 2069 300
rect 2355 266 2389 300
rect 35 118 69 152
rect 355 193 389 226
rect 355 192 389 193
rect 515 203 549 226
rect 515 192 549 203
rect 675 203 709 226
rect 675 192 709 203
rect 835 203 869 226
rect 835 192 869 203
rect 995 203 1029 226
rect 995 192 1029 203
rect 1315 205 1349 226
rect 1315 192 1349 205
rect 1475 205 1509 226
rect 1475 192 1509 205
rect 1635 203 1669 226
rect 1635 192 1669 203
rect 1795 203 1829 226
rect 1795 192 1829 203
rect 2115 203 2149 226
rect 2115 192 2149 203
rect 2275 205 2309 226
rect 2275 192 2309 205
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
<< metal1 >>
rect 0 683 2592 714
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
rect 2561 649 2592 683
rect 0 618 2592 649
rect 666 531 718 537
rect 829 522 875 534
rect 829 519 835 522
rect 718 491 835 519
rect 666 473 718 479
rect 829 488 835 491
rect 869 519 875 522
rect 1226 531 1278 537
rect 869 491 1226 519
rect 869 488 875 491
rect 829 476 875 488
rect 1226 473 1278 479
rect 1466 531 1518 537
rect 1629 522 1675 534
rect 1629 519 1635 522
rect 1518 491 1635 519
rect 1466 473 1518 479
rect 1629 488 1635 491
rect 1669 519 1675 522
rect 2026 531 2078 537
rect 1669 491 2026 519
rect 1669 488 1675 491
rect 1629 476 1675 488
rect 2346 531 2398 537
rect 2078 491 2346 519
rect 2026 473 2078 479
rect 2346 473 2398 479
rect 346 457 398 463
rect 746 457 798 463
rect 398 417 746 445
rect 346 399 398 405
rect 1386 457 1438 463
rect 798 417 1386 445
rect 746 399 798 405
rect 1706 457 1758 463
rect 1438 417 1706 445
rect 1386 399 1438 405
rect 1706 399 1758 405
rect 26 383 78 389
rect 26 325 78 331
rect 506 383 558 389
rect 669 374 715 386
rect 669 371 675 374
rect 558 343 675 371
rect 506 325 558 331
rect 669 340 675 343
rect 709 340 715 374
rect 669 328 715 340
rect 986 383 1038 389
rect 986 325 1038 331
rect 1066 371 1118 389
rect 1306 383 1358 389
rect 1066 343 1306 371
rect 106 300 158 315
rect 106 266 115 300
rect 149 266 158 300
rect 106 223 158 266
rect 266 309 318 315
rect 266 251 318 257
rect 586 309 638 315
rect 586 251 638 257
rect 746 309 798 315
rect 746 251 798 257
rect 906 309 958 315
rect 906 251 958 257
rect 1066 300 1118 343
rect 1469 374 1515 386
rect 1469 371 1475 374
rect 1358 343 1475 371
rect 1306 325 1358 331
rect 1469 340 1475 343
rect 1509 340 1515 374
rect 1469 328 1515 340
rect 1786 383 1838 389
rect 1786 325 1838 331
rect 2106 383 2158 389
rect 2106 325 2158 331
rect 2266 383 2318 389
rect 2266 325 2318 331
rect 1066 266 1075 300
rect 1109 266 1118 300
rect 1066 251 1118 266
rect 1226 309 1278 315
rect 1226 251 1278 257
rect 1386 309 1438 315
rect 1386 251 1438 257
rect 1546 309 1598 315
rect 1546 251 1598 257
rect 1706 309 1758 315
rect 1706 251 1758 257
rect 1866 300 1918 315
rect 1866 266 1875 300
rect 1909 266 1918 300
rect 346 235 398 241
rect 106 195 292 223
rect 106 177 158 195
rect 346 177 398 183
rect 506 235 558 241
rect 506 177 558 183
rect 666 235 718 241
rect 666 177 718 183
rect 829 226 875 238
rect 829 192 835 226
rect 869 223 875 226
rect 986 235 1038 241
rect 869 195 986 223
rect 869 192 875 195
rect 829 180 875 192
rect 986 177 1038 183
rect 1306 235 1358 241
rect 1306 177 1358 183
rect 1466 235 1518 241
rect 1466 177 1518 183
rect 1629 226 1675 238
rect 1629 192 1635 226
rect 1669 223 1675 226
rect 1786 235 1838 241
rect 1669 195 1786 223
rect 1669 192 1675 195
rect 1629 180 1675 192
rect 1786 177 1838 183
rect 1866 223 1918 266
rect 2026 309 2078 315
rect 2026 251 2078 257
rect 2346 309 2398 315
rect 2346 251 2398 257
rect 2106 235 2158 241
rect 1866 195 2106 223
rect 1866 177 1918 195
rect 2106 177 2158 183
rect 2266 235 2318 241
rect 2266 177 2318 183
rect 26 161 78 167
rect 266 161 318 167
rect 78 121 266 149
rect 26 103 78 109
rect 586 161 638 167
rect 318 121 586 149
rect 266 103 318 109
rect 906 161 958 167
rect 638 121 906 149
rect 586 103 638 109
rect 1546 161 1598 167
rect 958 121 1546 149
rect 906 103 958 109
rect 1546 103 1598 109
rect 0 17 2592 48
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
rect 2561 -17 2592 17
rect 0 -48 2592 -17
<< via1 >>
rect 666 479 718 531
rect 1226 479 1278 531
rect 1466 479 1518 531
rect 2026 479 2078 531
rect 2346 479 2398 531
rect 346 448 398 457
rect 346 414 355 448
rect 355 414 389 448
rect 389 414 398 448
rect 346 405 398 414
rect 746 405 798 457
rect 1386 405 1438 457
rect 1706 405 1758 457
rect 26 374 78 383
rect 26 340 35 374
rect 35 340 69 374
rect 69 340 78 374
rect 26 331 78 340
rect 506 331 558 383
rect 986 374 1038 383
rect 986 340 995 374
rect 995 340 1029 374
rect 1029 340 1038 374
rect 986 331 1038 340
rect 1306 374 1358 383
rect 266 300 318 309
rect 266 266 275 300
rect 275 266 309 300
rect 309 266 318 300
rect 266 257 318 266
rect 586 300 638 309
rect 586 266 595 300
rect 595 266 629 300
rect 629 266 638 300
rect 586 257 638 266
rect 746 300 798 309
rect 746 266 755 300
rect 755 266 789 300
rect 789 266 798 300
rect 746 257 798 266
rect 906 300 958 309
rect 906 266 915 300
rect 915 266 949 300
rect 949 266 958 300
rect 906 257 958 266
rect 1306 340 1315 374
rect 1315 340 1349 374
rect 1349 340 1358 374
rect 1306 331 1358 340
rect 1786 374 1838 383
rect 1786 340 1795 374
rect 1795 340 1829 374
rect 1829 340 1838 374
rect 1786 331 1838 340
rect 2106 374 2158 383
rect 2106 340 2115 374
rect 2115 340 2149 374
rect 2149 340 2158 374
rect 2106 331 2158 340
rect 2266 374 2318 383
rect 2266 340 2275 374
rect 2275 340 2309 374
rect 2309 340 2318 374
rect 2266 331 2318 340
rect 1226 300 1278 309
rect 1226 266 1235 300
rect 1235 266 1269 300
rect 1269 266 1278 300
rect 1226 257 1278 266
rect 1386 300 1438 309
rect 1386 266 1395 300
rect 1395 266 1429 300
rect 1429 266 1438 300
rect 1386 257 1438 266
rect 1546 300 1598 309
rect 1546 266 1555 300
rect 1555 266 1589 300
rect 1589 266 1598 300
rect 1546 257 1598 266
rect 1706 300 1758 309
rect 1706 266 1715 300
rect 1715 266 1749 300
rect 1749 266 1758 300
rect 1706 257 1758 266
rect 346 226 398 235
rect 346 192 355 226
rect 355 192 389 226
rect 389 192 398 226
rect 346 183 398 192
rect 506 226 558 235
rect 506 192 515 226
rect 515 192 549 226
rect 549 192 558 226
rect 506 183 558 192
rect 666 226 718 235
rect 666 192 675 226
rect 675 192 709 226
rect 709 192 718 226
rect 666 183 718 192
rect 986 226 1038 235
rect 986 192 995 226
rect 995 192 1029 226
rect 1029 192 1038 226
rect 986 183 1038 192
rect 1306 226 1358 235
rect 1306 192 1315 226
rect 1315 192 1349 226
rect 1349 192 1358 226
rect 1306 183 1358 192
rect 1466 226 1518 235
rect 1466 192 1475 226
rect 1475 192 1509 226
rect 1509 192 1518 226
rect 1466 183 1518 192
rect 1786 226 1838 235
rect 1786 192 1795 226
rect 1795 192 1829 226
rect 1829 192 1838 226
rect 1786 183 1838 192
rect 2026 300 2078 309
rect 2026 266 2035 300
rect 2035 266 2069 300
rect 2069 266 2078 300
rect 2026 257 2078 266
rect 2346 300 2398 309
rect 2346 266 2355 300
rect 2355 266 2389 300
rect 2389 266 2398 300
rect 2346 257 2398 266
rect 2106 226 2158 235
rect 2106 192 2115 226
rect 2115 192 2149 226
rect 2149 192 2158 226
rect 2106 183 2158 192
rect 2266 226 2318 235
rect 2266 192 2275 226
rect 2275 192 2309 226
rect 2309 192 2318 226
rect 2266 183 2318 192
rect 26 152 78 161
rect 26 118 35 152
rect 35 118 69 152
rect 69 118 78 152
rect 26 109 78 118
rect 266 109 318 161
rect 586 109 638 161
rect 906 109 958 161
rect 1546 109 1598 161
<< metal2 >>
rect 666 531 718 537
rect 346 457 398 463
rect 26 383 78 389
rect 26 161 78 331
rect 26 103 78 109
rect 266 309 318 315
rect 266 161 318 257
rect 346 235 398 405
rect 346 177 398 183
rect 506 383 558 389
rect 506 235 558 331
rect 506 177 558 183
rect 586 309 638 315
rect 266 103 318 109
rect 586 161 638 257
rect 666 235 718 479
rect 1226 531 1278 537
rect 746 457 798 463
rect 746 309 798 405
rect 986 383 1038 389
rect 746 251 798 257
rect 906 309 958 315
rect 666 177 718 183
rect 586 103 638 109
rect 906 161 958 257
rect 986 235 1038 331
rect 1226 309 1278 479
rect 1466 531 1518 537
rect 1386 457 1438 463
rect 1226 251 1278 257
rect 1306 383 1358 389
rect 986 177 1038 183
rect 1306 235 1358 331
rect 1386 309 1438 405
rect 1386 251 1438 257
rect 1306 177 1358 183
rect 1466 235 1518 479
rect 2026 531 2078 537
rect 1706 457 1758 463
rect 1466 177 1518 183
rect 1546 309 1598 315
rect 906 103 958 109
rect 1546 161 1598 257
rect 1706 309 1758 405
rect 1706 251 1758 257
rect 1786 383 1838 389
rect 1786 235 1838 331
rect 2026 309 2078 479
rect 2346 531 2398 537
rect 2026 251 2078 257
rect 2106 383 2158 389
rect 1786 177 1838 183
rect 2106 235 2158 331
rect 2106 177 2158 183
rect 2266 383 2318 389
rect 2266 235 2318 331
rect 2346 309 2398 479
rect 2346 251 2398 257
rect 2266 177 2318 183
rect 1546 103 1598 109
<< labels >>
rlabel metal1 106 177 158 315 0 CLK
port 1 nsew clock input
rlabel metal1 532 343 692 371 0 D
port 2 nsew signal input
rlabel metal1 2309 325 2318 331 0 Q
port 3 nsew signal output
rlabel metal1 309 254 315 257 0 CKB
rlabel metal1 789 254 795 257 0 CKP
rlabel metal1 1069 254 1115 312 0 m2
rlabel metal1 1269 254 1275 257 0 m1
rlabel metal1 1869 254 1915 312 0 s2
rlabel metal1 2069 254 2075 257 0 s1
rlabel metal1 1629 180 1675 238 0 s3
rlabel metal1 829 180 875 238 0 m3
rlabel metal1 0 -48 2592 48 0 VGND
port 4 nsew ground bidirectional
rlabel metal1 0 618 2592 714 0 VPWR
port 5 nsew power bidirectional
rlabel nwell 0 617 2592 666 0 VPB
port 6 nsew power bidirectional
rlabel pwell 0 0 2592 49 0 VNB
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2592 666
string MASKHINTS_NPC 0 246 2592 320
string MASKHINTS_NSDM 0 54 2592 254
string MASKHINTS_PSDM 0 334 2592 610
string us_drive 1
string us_function msdff
string us_template hs333
<< end >>
