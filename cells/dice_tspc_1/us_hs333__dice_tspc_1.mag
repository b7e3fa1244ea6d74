magic
tech sky130A
magscale 1 2
timestamp 1797400969
<< checkpaint >>
rect -1298 -944 6962 1974
rect -1260 -1308 6924 -944
<< nwell >>
rect -38 316 5702 714
<< pwell >>
rect 0 0 5664 49
<< nmos >>
rect 121 144 151 228
rect 289 80 319 228
rect 457 80 487 228
rect 625 80 655 228
rect 793 80 823 228
rect 1465 80 1495 228
rect 1633 80 1663 228
rect 1801 80 1831 228
rect 1969 80 1999 228
rect 2137 80 2167 228
rect 2305 80 2335 228
rect 2473 144 2503 228
rect 2977 80 3007 228
rect 3481 80 3511 228
rect 3649 80 3679 228
rect 3817 80 3847 228
rect 3985 80 4015 228
rect 4321 144 4351 228
rect 4489 80 4519 228
rect 4657 80 4687 228
rect 5329 80 5359 228
<< pmos >>
rect 121 360 151 560
rect 289 360 319 560
rect 1129 360 1159 584
rect 1633 360 1663 584
rect 1801 360 1831 584
rect 2305 360 2335 584
rect 2641 360 2671 444
rect 3145 360 3175 444
rect 3481 360 3511 584
rect 3649 360 3679 584
rect 3817 360 3847 584
rect 3985 360 4015 584
rect 4825 360 4855 584
rect 4993 360 5023 444
rect 5497 360 5527 444
<< ndiff >>
rect 27 203 121 228
rect 27 169 35 203
rect 69 169 121 203
rect 27 144 121 169
rect 151 205 289 228
rect 151 171 203 205
rect 237 171 289 205
rect 151 144 289 171
rect 195 137 289 144
rect 195 103 203 137
rect 237 103 289 137
rect 195 80 289 103
rect 319 205 457 228
rect 319 171 371 205
rect 405 171 457 205
rect 319 137 457 171
rect 319 103 371 137
rect 405 103 457 137
rect 319 80 457 103
rect 487 205 625 228
rect 487 171 539 205
rect 573 171 625 205
rect 487 137 625 171
rect 487 103 539 137
rect 573 103 625 137
rect 487 80 625 103
rect 655 205 793 228
rect 655 171 707 205
rect 741 171 793 205
rect 655 137 793 171
rect 655 103 707 137
rect 741 103 793 137
rect 655 80 793 103
rect 823 205 917 228
rect 823 171 875 205
rect 909 171 917 205
rect 823 137 917 171
rect 823 103 875 137
rect 909 103 917 137
rect 823 80 917 103
rect 1371 205 1465 228
rect 1371 171 1379 205
rect 1413 171 1465 205
rect 1371 137 1465 171
rect 1371 103 1379 137
rect 1413 103 1465 137
rect 1371 80 1465 103
rect 1495 205 1633 228
rect 1495 171 1547 205
rect 1581 171 1633 205
rect 1495 137 1633 171
rect 1495 103 1547 137
rect 1581 103 1633 137
rect 1495 80 1633 103
rect 1663 205 1801 228
rect 1663 171 1715 205
rect 1749 171 1801 205
rect 1663 137 1801 171
rect 1663 103 1715 137
rect 1749 103 1801 137
rect 1663 80 1801 103
rect 1831 205 1969 228
rect 1831 171 1883 205
rect 1917 171 1969 205
rect 1831 137 1969 171
rect 1831 103 1883 137
rect 1917 103 1969 137
rect 1831 80 1969 103
rect 1999 205 2137 228
rect 1999 171 2051 205
rect 2085 171 2137 205
rect 1999 137 2137 171
rect 1999 103 2051 137
rect 2085 103 2137 137
rect 1999 80 2137 103
rect 2167 205 2305 228
rect 2167 171 2219 205
rect 2253 171 2305 205
rect 2167 137 2305 171
rect 2167 103 2219 137
rect 2253 103 2305 137
rect 2167 80 2305 103
rect 2335 205 2473 228
rect 2335 171 2387 205
rect 2421 171 2473 205
rect 2335 144 2473 171
rect 2503 203 2597 228
rect 2503 169 2555 203
rect 2589 169 2597 203
rect 2503 144 2597 169
rect 2883 205 2977 228
rect 2883 171 2891 205
rect 2925 171 2977 205
rect 2335 137 2429 144
rect 2335 103 2387 137
rect 2421 103 2429 137
rect 2883 137 2977 171
rect 2335 80 2429 103
rect 2883 103 2891 137
rect 2925 103 2977 137
rect 2883 80 2977 103
rect 3007 205 3101 228
rect 3007 171 3059 205
rect 3093 171 3101 205
rect 3007 137 3101 171
rect 3007 103 3059 137
rect 3093 103 3101 137
rect 3007 80 3101 103
rect 3387 205 3481 228
rect 3387 171 3395 205
rect 3429 171 3481 205
rect 3387 137 3481 171
rect 3387 103 3395 137
rect 3429 103 3481 137
rect 3387 80 3481 103
rect 3511 205 3649 228
rect 3511 171 3563 205
rect 3597 171 3649 205
rect 3511 137 3649 171
rect 3511 103 3563 137
rect 3597 103 3649 137
rect 3511 80 3649 103
rect 3679 205 3817 228
rect 3679 171 3731 205
rect 3765 171 3817 205
rect 3679 137 3817 171
rect 3679 103 3731 137
rect 3765 103 3817 137
rect 3679 80 3817 103
rect 3847 205 3985 228
rect 3847 171 3899 205
rect 3933 171 3985 205
rect 3847 137 3985 171
rect 3847 103 3899 137
rect 3933 103 3985 137
rect 3847 80 3985 103
rect 4015 205 4109 228
rect 4015 171 4067 205
rect 4101 171 4109 205
rect 4015 137 4109 171
rect 4227 203 4321 228
rect 4227 169 4235 203
rect 4269 169 4321 203
rect 4227 144 4321 169
rect 4351 205 4489 228
rect 4351 171 4403 205
rect 4437 171 4489 205
rect 4351 144 4489 171
rect 4015 103 4067 137
rect 4101 103 4109 137
rect 4395 137 4489 144
rect 4015 80 4109 103
rect 4395 103 4403 137
rect 4437 103 4489 137
rect 4395 80 4489 103
rect 4519 205 4657 228
rect 4519 171 4571 205
rect 4605 171 4657 205
rect 4519 137 4657 171
rect 4519 103 4571 137
rect 4605 103 4657 137
rect 4519 80 4657 103
rect 4687 205 4781 228
rect 4687 171 4739 205
rect 4773 171 4781 205
rect 4687 137 4781 171
rect 4687 103 4739 137
rect 4773 103 4781 137
rect 4687 80 4781 103
rect 5235 205 5329 228
rect 5235 171 5243 205
rect 5277 171 5329 205
rect 5235 137 5329 171
rect 5235 103 5243 137
rect 5277 103 5329 137
rect 5235 80 5329 103
rect 5359 205 5453 228
rect 5359 171 5411 205
rect 5445 171 5453 205
rect 5359 137 5453 171
rect 5359 103 5411 137
rect 5445 103 5453 137
rect 5359 80 5453 103
<< pdiff >>
rect 27 545 121 560
rect 27 511 35 545
rect 69 511 121 545
rect 27 477 121 511
rect 27 443 35 477
rect 69 443 121 477
rect 27 409 121 443
rect 27 375 35 409
rect 69 375 121 409
rect 27 360 121 375
rect 151 545 289 560
rect 151 511 203 545
rect 237 511 289 545
rect 151 477 289 511
rect 151 443 203 477
rect 237 443 289 477
rect 151 409 289 443
rect 151 375 203 409
rect 237 375 289 409
rect 151 360 289 375
rect 319 545 413 560
rect 319 511 371 545
rect 405 511 413 545
rect 319 477 413 511
rect 319 443 371 477
rect 405 443 413 477
rect 319 409 413 443
rect 319 375 371 409
rect 405 375 413 409
rect 319 360 413 375
rect 1035 557 1129 584
rect 1035 523 1043 557
rect 1077 523 1129 557
rect 1035 489 1129 523
rect 1035 455 1043 489
rect 1077 455 1129 489
rect 1035 421 1129 455
rect 1035 387 1043 421
rect 1077 387 1129 421
rect 1035 360 1129 387
rect 1159 557 1253 584
rect 1159 523 1211 557
rect 1245 523 1253 557
rect 1159 489 1253 523
rect 1159 455 1211 489
rect 1245 455 1253 489
rect 1159 421 1253 455
rect 1159 387 1211 421
rect 1245 387 1253 421
rect 1159 360 1253 387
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
rect 1663 557 1801 584
rect 1663 523 1715 557
rect 1749 523 1801 557
rect 1663 489 1801 523
rect 1663 455 1715 489
rect 1749 455 1801 489
rect 1663 421 1801 455
rect 1663 387 1715 421
rect 1749 387 1801 421
rect 1663 360 1801 387
rect 1831 557 1925 584
rect 1831 523 1883 557
rect 1917 523 1925 557
rect 1831 489 1925 523
rect 1831 455 1883 489
rect 1917 455 1925 489
rect 1831 421 1925 455
rect 1831 387 1883 421
rect 1917 387 1925 421
rect 1831 360 1925 387
rect 2211 557 2305 584
rect 2211 523 2219 557
rect 2253 523 2305 557
rect 2211 489 2305 523
rect 2211 455 2219 489
rect 2253 455 2305 489
rect 2211 421 2305 455
rect 2211 387 2219 421
rect 2253 387 2305 421
rect 2211 360 2305 387
rect 2335 557 2429 584
rect 2335 523 2387 557
rect 2421 523 2429 557
rect 2335 489 2429 523
rect 2335 455 2387 489
rect 2421 455 2429 489
rect 3387 557 3481 584
rect 3387 523 3395 557
rect 3429 523 3481 557
rect 3387 489 3481 523
rect 2335 421 2429 455
rect 3387 455 3395 489
rect 3429 455 3481 489
rect 2335 387 2387 421
rect 2421 387 2429 421
rect 2335 360 2429 387
rect 2547 419 2641 444
rect 2547 385 2555 419
rect 2589 385 2641 419
rect 2547 360 2641 385
rect 2671 419 2765 444
rect 2671 385 2723 419
rect 2757 385 2765 419
rect 2671 360 2765 385
rect 3051 419 3145 444
rect 3051 385 3059 419
rect 3093 385 3145 419
rect 3051 360 3145 385
rect 3175 419 3269 444
rect 3175 385 3227 419
rect 3261 385 3269 419
rect 3175 360 3269 385
rect 3387 421 3481 455
rect 3387 387 3395 421
rect 3429 387 3481 421
rect 3387 360 3481 387
rect 3511 557 3649 584
rect 3511 523 3563 557
rect 3597 523 3649 557
rect 3511 489 3649 523
rect 3511 455 3563 489
rect 3597 455 3649 489
rect 3511 421 3649 455
rect 3511 387 3563 421
rect 3597 387 3649 421
rect 3511 360 3649 387
rect 3679 557 3817 584
rect 3679 523 3731 557
rect 3765 523 3817 557
rect 3679 489 3817 523
rect 3679 455 3731 489
rect 3765 455 3817 489
rect 3679 421 3817 455
rect 3679 387 3731 421
rect 3765 387 3817 421
rect 3679 360 3817 387
rect 3847 557 3985 584
rect 3847 523 3899 557
rect 3933 523 3985 557
rect 3847 489 3985 523
rect 3847 455 3899 489
rect 3933 455 3985 489
rect 3847 421 3985 455
rect 3847 387 3899 421
rect 3933 387 3985 421
rect 3847 360 3985 387
rect 4015 557 4109 584
rect 4015 523 4067 557
rect 4101 523 4109 557
rect 4015 489 4109 523
rect 4015 455 4067 489
rect 4101 455 4109 489
rect 4015 421 4109 455
rect 4015 387 4067 421
rect 4101 387 4109 421
rect 4015 360 4109 387
rect 4731 557 4825 584
rect 4731 523 4739 557
rect 4773 523 4825 557
rect 4731 489 4825 523
rect 4731 455 4739 489
rect 4773 455 4825 489
rect 4731 421 4825 455
rect 4731 387 4739 421
rect 4773 387 4825 421
rect 4731 360 4825 387
rect 4855 557 4949 584
rect 4855 523 4907 557
rect 4941 523 4949 557
rect 4855 489 4949 523
rect 4855 455 4907 489
rect 4941 455 4949 489
rect 4855 444 4949 455
rect 4855 421 4993 444
rect 4855 387 4907 421
rect 4941 387 4993 421
rect 4855 360 4993 387
rect 5023 419 5117 444
rect 5023 385 5075 419
rect 5109 385 5117 419
rect 5023 360 5117 385
rect 5403 419 5497 444
rect 5403 385 5411 419
rect 5445 385 5497 419
rect 5403 360 5497 385
rect 5527 419 5621 444
rect 5527 385 5579 419
rect 5613 385 5621 419
rect 5527 360 5621 385
<< ndiffc >>
rect 35 169 69 203
rect 203 171 237 205
rect 203 103 237 137
rect 371 171 405 205
rect 371 103 405 137
rect 539 171 573 205
rect 539 103 573 137
rect 707 171 741 205
rect 707 103 741 137
rect 875 171 909 205
rect 875 103 909 137
rect 1379 171 1413 205
rect 1379 103 1413 137
rect 1547 171 1581 205
rect 1547 103 1581 137
rect 1715 171 1749 205
rect 1715 103 1749 137
rect 1883 171 1917 205
rect 1883 103 1917 137
rect 2051 171 2085 205
rect 2051 103 2085 137
rect 2219 171 2253 205
rect 2219 103 2253 137
rect 2387 171 2421 205
rect 2555 169 2589 203
rect 2891 171 2925 205
rect 2387 103 2421 137
rect 2891 103 2925 137
rect 3059 171 3093 205
rect 3059 103 3093 137
rect 3395 171 3429 205
rect 3395 103 3429 137
rect 3563 171 3597 205
rect 3563 103 3597 137
rect 3731 171 3765 205
rect 3731 103 3765 137
rect 3899 171 3933 205
rect 3899 103 3933 137
rect 4067 171 4101 205
rect 4235 169 4269 203
rect 4403 171 4437 205
rect 4067 103 4101 137
rect 4403 103 4437 137
rect 4571 171 4605 205
rect 4571 103 4605 137
rect 4739 171 4773 205
rect 4739 103 4773 137
rect 5243 171 5277 205
rect 5243 103 5277 137
rect 5411 171 5445 205
rect 5411 103 5445 137
<< pdiffc >>
rect 35 511 69 545
rect 35 443 69 477
rect 35 375 69 409
rect 203 511 237 545
rect 203 443 237 477
rect 203 375 237 409
rect 371 511 405 545
rect 371 443 405 477
rect 371 375 405 409
rect 1043 523 1077 557
rect 1043 455 1077 489
rect 1043 387 1077 421
rect 1211 523 1245 557
rect 1211 455 1245 489
rect 1211 387 1245 421
rect 1547 523 1581 557
rect 1547 455 1581 489
rect 1547 387 1581 421
rect 1715 523 1749 557
rect 1715 455 1749 489
rect 1715 387 1749 421
rect 1883 523 1917 557
rect 1883 455 1917 489
rect 1883 387 1917 421
rect 2219 523 2253 557
rect 2219 455 2253 489
rect 2219 387 2253 421
rect 2387 523 2421 557
rect 2387 455 2421 489
rect 3395 523 3429 557
rect 3395 455 3429 489
rect 2387 387 2421 421
rect 2555 385 2589 419
rect 2723 385 2757 419
rect 3059 385 3093 419
rect 3227 385 3261 419
rect 3395 387 3429 421
rect 3563 523 3597 557
rect 3563 455 3597 489
rect 3563 387 3597 421
rect 3731 523 3765 557
rect 3731 455 3765 489
rect 3731 387 3765 421
rect 3899 523 3933 557
rect 3899 455 3933 489
rect 3899 387 3933 421
rect 4067 523 4101 557
rect 4067 455 4101 489
rect 4067 387 4101 421
rect 4739 523 4773 557
rect 4739 455 4773 489
rect 4739 387 4773 421
rect 4907 523 4941 557
rect 4907 455 4941 489
rect 4907 387 4941 421
rect 5075 385 5109 419
rect 5411 385 5445 419
rect 5579 385 5613 419
<< poly >>
rect 121 560 151 586
rect 289 560 319 586
rect 1129 584 1159 610
rect 1633 584 1663 610
rect 1801 584 1831 610
rect 2305 584 2335 610
rect 3481 584 3511 610
rect 3649 584 3679 610
rect 3817 584 3847 610
rect 3985 584 4015 610
rect 4825 584 4855 610
rect 2641 444 2671 470
rect 3145 444 3175 470
rect 4993 444 5023 470
rect 5497 444 5527 470
rect 121 316 151 360
rect 289 316 319 360
rect 1129 316 1159 360
rect 1633 316 1663 360
rect 1801 316 1831 360
rect 2305 316 2335 360
rect 2641 316 2671 360
rect 3145 316 3175 360
rect 3481 316 3511 360
rect 3649 316 3679 360
rect 3817 316 3847 360
rect 3985 316 4015 360
rect 4825 316 4855 360
rect 4993 316 5023 360
rect 5497 316 5527 360
rect 109 300 163 316
rect 109 266 119 300
rect 153 266 163 300
rect 109 250 163 266
rect 277 300 331 316
rect 277 266 287 300
rect 321 266 331 300
rect 277 250 331 266
rect 445 300 499 316
rect 445 266 455 300
rect 489 266 499 300
rect 445 250 499 266
rect 613 300 667 316
rect 613 266 623 300
rect 657 266 667 300
rect 613 250 667 266
rect 781 300 835 316
rect 781 266 791 300
rect 825 266 835 300
rect 781 250 835 266
rect 1117 300 1171 316
rect 1117 266 1127 300
rect 1161 266 1171 300
rect 1117 250 1171 266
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
rect 2293 300 2347 316
rect 2293 266 2303 300
rect 2337 266 2347 300
rect 2293 250 2347 266
rect 2461 300 2515 316
rect 2461 266 2471 300
rect 2505 266 2515 300
rect 2461 250 2515 266
rect 2629 300 2683 316
rect 2629 266 2639 300
rect 2673 266 2683 300
rect 2629 250 2683 266
rect 2965 300 3019 316
rect 2965 266 2975 300
rect 3009 266 3019 300
rect 2965 250 3019 266
rect 3133 300 3187 316
rect 3133 266 3143 300
rect 3177 266 3187 300
rect 3133 250 3187 266
rect 3469 300 3523 316
rect 3469 266 3479 300
rect 3513 266 3523 300
rect 3469 250 3523 266
rect 3637 300 3691 316
rect 3637 266 3647 300
rect 3681 266 3691 300
rect 3637 250 3691 266
rect 3805 300 3859 316
rect 3805 266 3815 300
rect 3849 266 3859 300
rect 3805 250 3859 266
rect 3973 300 4027 316
rect 3973 266 3983 300
rect 4017 266 4027 300
rect 3973 250 4027 266
rect 4309 300 4363 316
rect 4309 266 4319 300
rect 4353 266 4363 300
rect 4309 250 4363 266
rect 4477 300 4531 316
rect 4477 266 4487 300
rect 4521 266 4531 300
rect 4477 250 4531 266
rect 4645 300 4699 316
rect 4645 266 4655 300
rect 4689 266 4699 300
rect 4645 250 4699 266
rect 4813 300 4867 316
rect 4813 266 4823 300
rect 4857 266 4867 300
rect 4813 250 4867 266
rect 4981 300 5035 316
rect 4981 266 4991 300
rect 5025 266 5035 300
rect 4981 250 5035 266
rect 5317 300 5371 316
rect 5317 266 5327 300
rect 5361 266 5371 300
rect 5317 250 5371 266
rect 5485 300 5539 316
rect 5485 266 5495 300
rect 5529 266 5539 300
rect 5485 250 5539 266
rect 121 228 151 250
rect 289 228 319 250
rect 457 228 487 250
rect 625 228 655 250
rect 793 228 823 250
rect 1465 228 1495 250
rect 1633 228 1663 250
rect 1801 228 1831 250
rect 1969 228 1999 250
rect 2137 228 2167 250
rect 2305 228 2335 250
rect 2473 228 2503 250
rect 2977 228 3007 250
rect 3481 228 3511 250
rect 3649 228 3679 250
rect 3817 228 3847 250
rect 3985 228 4015 250
rect 4321 228 4351 250
rect 4489 228 4519 250
rect 4657 228 4687 250
rect 5329 228 5359 250
rect 121 118 151 144
rect 2473 118 2503 144
rect 4321 118 4351 144
rect 289 54 319 80
rect 457 54 487 80
rect 625 54 655 80
rect 793 54 823 80
rect 1465 54 1495 80
rect 1633 54 1663 80
rect 1801 54 1831 80
rect 1969 54 1999 80
rect 2137 54 2167 80
rect 2305 54 2335 80
rect 2977 54 3007 80
rect 3481 54 3511 80
rect 3649 54 3679 80
rect 3817 54 3847 80
rect 3985 54 4015 80
rect 4489 54 4519 80
rect 4657 54 4687 80
rect 5329 54 5359 80
<< polycont >>
rect 119 266 153 300
rect 287 266 321 300
rect 455 266 489 300
rect 623 266 657 300
rect 791 266 825 300
rect 1127 266 1161 300
rect 1463 266 1497 300
rect 1631 266 1665 300
rect 1799 266 1833 300
rect 1967 266 2001 300
rect 2135 266 2169 300
rect 2303 266 2337 300
rect 2471 266 2505 300
rect 2639 266 2673 300
rect 2975 266 3009 300
rect 3143 266 3177 300
rect 3479 266 3513 300
rect 3647 266 3681 300
rect 3815 266 3849 300
rect 3983 266 4017 300
rect 4319 266 4353 300
rect 4487 266 4521 300
rect 4655 266 4689 300
rect 4823 266 4857 300
rect 4991 266 5025 300
rect 5327 266 5361 300
rect 5495 266 5529 300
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
rect 2657 649 2719 683
rect 2753 649 2815 683
rect 2849 649 2911 683
rect 2945 649 3007 683
rect 3041 649 3103 683
rect 3137 649 3199 683
rect 3233 649 3295 683
rect 3329 649 3391 683
rect 3425 649 3487 683
rect 3521 649 3583 683
rect 3617 649 3679 683
rect 3713 649 3775 683
rect 3809 649 3871 683
rect 3905 649 3967 683
rect 4001 649 4063 683
rect 4097 649 4159 683
rect 4193 649 4255 683
rect 4289 649 4351 683
rect 4385 649 4447 683
rect 4481 649 4543 683
rect 4577 649 4639 683
rect 4673 649 4735 683
rect 4769 649 4831 683
rect 4865 649 4927 683
rect 4961 649 5023 683
rect 5057 649 5119 683
rect 5153 649 5215 683
rect 5249 649 5311 683
rect 5345 649 5407 683
rect 5441 649 5503 683
rect 5537 649 5599 683
rect 5633 649 5664 683
rect 35 545 69 649
rect 35 477 69 511
rect 35 409 69 443
rect 35 359 69 375
rect 203 545 237 561
rect 203 477 237 511
rect 203 409 237 443
rect 203 340 237 375
rect 371 545 405 561
rect 371 477 405 511
rect 371 409 405 443
rect 371 374 405 375
rect 1043 557 1077 573
rect 1043 489 1077 523
rect 1043 421 1077 455
rect 1043 374 1077 387
rect 1211 557 1245 649
rect 1211 489 1245 523
rect 1211 421 1245 455
rect 1211 371 1245 387
rect 1547 557 1581 649
rect 1547 489 1581 523
rect 1547 421 1581 455
rect 1547 371 1581 387
rect 1715 557 1749 573
rect 1715 489 1749 523
rect 1715 421 1749 455
rect 1715 374 1749 387
rect 1883 557 1917 649
rect 1883 489 1917 523
rect 1883 421 1917 455
rect 1883 371 1917 387
rect 2219 557 2253 649
rect 2219 489 2253 523
rect 2219 421 2253 455
rect 2219 371 2253 387
rect 2387 557 2421 573
rect 2387 489 2421 523
rect 2387 421 2421 455
rect 2387 374 2421 387
rect 2555 419 2589 649
rect 2555 369 2589 385
rect 2723 419 2757 522
rect 2723 374 2757 385
rect 3059 419 3093 649
rect 3395 557 3429 573
rect 3059 369 3093 385
rect 3227 448 3261 522
rect 3227 340 3261 385
rect 3395 489 3429 523
rect 3395 421 3429 455
rect 3395 374 3429 387
rect 3563 557 3597 573
rect 3563 489 3597 523
rect 3563 421 3597 455
rect 3563 374 3597 387
rect 3731 557 3765 649
rect 3731 489 3765 523
rect 3731 421 3765 455
rect 3731 371 3765 387
rect 3899 557 3933 573
rect 3899 489 3933 523
rect 3899 421 3933 455
rect 3899 374 3933 387
rect 4067 557 4101 573
rect 4067 489 4101 523
rect 4067 421 4101 455
rect 4067 374 4101 387
rect 4739 557 4773 649
rect 4739 489 4773 523
rect 4739 421 4773 455
rect 4739 371 4773 387
rect 4907 557 4941 573
rect 4907 489 4941 523
rect 4907 421 4941 455
rect 4907 374 4941 387
rect 5075 419 5109 649
rect 5075 369 5109 385
rect 5411 419 5445 649
rect 5411 369 5445 385
rect 5579 419 5613 522
rect 5579 374 5613 385
rect 103 266 119 300
rect 153 266 169 300
rect 271 266 287 300
rect 321 266 337 300
rect 439 266 455 300
rect 489 266 505 300
rect 607 266 623 300
rect 657 266 673 300
rect 775 266 791 300
rect 825 266 841 300
rect 1111 266 1127 300
rect 1161 266 1177 300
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
rect 2287 266 2303 300
rect 2337 266 2353 300
rect 2455 266 2471 300
rect 2505 266 2521 300
rect 2623 266 2639 300
rect 2673 266 2689 300
rect 2959 266 2975 300
rect 3009 266 3025 300
rect 3127 266 3143 300
rect 3177 266 3193 300
rect 3463 266 3479 300
rect 3513 266 3529 300
rect 3631 266 3647 300
rect 3681 266 3697 300
rect 3799 266 3815 300
rect 3849 266 3865 300
rect 3967 266 3983 300
rect 4017 266 4033 300
rect 4303 266 4319 300
rect 4353 266 4369 300
rect 4471 266 4487 300
rect 4521 266 4537 300
rect 4639 266 4655 300
rect 4689 266 4705 300
rect 4807 266 4823 300
rect 4857 266 4873 300
rect 4975 266 4991 300
rect 5025 266 5041 300
rect 5311 266 5327 300
rect 5361 266 5377 300
rect 5479 266 5495 300
rect 5529 266 5545 300
rect 35 203 69 226
rect 35 152 69 169
rect 203 205 237 221
rect 203 137 237 171
rect 203 17 237 103
rect 371 137 405 171
rect 371 87 405 103
rect 539 205 573 226
rect 539 152 573 171
rect 539 87 573 103
rect 707 137 741 171
rect 707 87 741 103
rect 875 205 909 221
rect 875 137 909 171
rect 875 17 909 103
rect 1379 205 1413 221
rect 1379 137 1413 171
rect 1379 17 1413 103
rect 1547 205 1581 226
rect 1547 152 1581 171
rect 1547 87 1581 103
rect 1715 205 1749 226
rect 1715 152 1749 171
rect 1715 87 1749 103
rect 1883 205 1917 226
rect 1883 152 1917 171
rect 1883 87 1917 103
rect 2051 205 2085 221
rect 2051 137 2085 171
rect 2051 17 2085 103
rect 2219 205 2253 226
rect 2219 152 2253 171
rect 2219 87 2253 103
rect 2387 205 2421 226
rect 2387 152 2421 171
rect 2387 87 2421 103
rect 2555 203 2589 219
rect 2555 17 2589 169
rect 2891 205 2925 226
rect 2891 152 2925 171
rect 2891 87 2925 103
rect 3059 205 3093 221
rect 3059 137 3093 171
rect 3059 17 3093 103
rect 3395 205 3429 221
rect 3395 137 3429 171
rect 3395 17 3429 103
rect 3563 205 3597 226
rect 3563 152 3597 171
rect 3563 87 3597 103
rect 3731 205 3765 226
rect 3731 152 3765 171
rect 3731 87 3765 103
rect 3899 205 3933 226
rect 3899 152 3933 171
rect 3899 87 3933 103
rect 4067 205 4101 221
rect 4067 137 4101 171
rect 4067 17 4101 103
rect 4235 203 4269 219
rect 4235 17 4269 169
rect 4403 137 4437 171
rect 4403 87 4437 103
rect 4571 205 4605 226
rect 4571 152 4605 171
rect 4571 87 4605 103
rect 4739 137 4773 171
rect 4739 87 4773 103
rect 5243 205 5277 226
rect 5243 152 5277 171
rect 5243 87 5277 103
rect 5411 205 5445 221
rect 5411 137 5445 171
rect 5411 17 5445 103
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
rect 2657 -17 2719 17
rect 2753 -17 2815 17
rect 2849 -17 2911 17
rect 2945 -17 3007 17
rect 3041 -17 3103 17
rect 3137 -17 3199 17
rect 3233 -17 3295 17
rect 3329 -17 3391 17
rect 3425 -17 3487 17
rect 3521 -17 3583 17
rect 3617 -17 3679 17
rect 3713 -17 3775 17
rect 3809 -17 3871 17
rect 3905 -17 3967 17
rect 4001 -17 4063 17
rect 4097 -17 4159 17
rect 4193 -17 4255 17
rect 4289 -17 4351 17
rect 4385 -17 4447 17
rect 4481 -17 4543 17
rect 4577 -17 4639 17
rect 4673 -17 4735 17
rect 4769 -17 4831 17
rect 4865 -17 4927 17
rect 4961 -17 5023 17
rect 5057 -17 5119 17
rect 5153 -17 5215 17
rect 5249 -17 5311 17
rect 5345 -17 5407 17
rect 5441 -17 5503 17
rect 5537 -17 5599 17
rect 5633 -17 5664 17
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
rect 2719 649 2753 683
rect 2815 649 2849 683
rect 2911 649 2945 683
rect 3007 649 3041 683
rect 3103 649 3137 683
rect 3199 649 3233 683
rect 3295 649 3329 683
rect 3391 649 3425 683
rect 3487 649 3521 683
rect 3583 649 3617 683
rect 3679 649 3713 683
rect 3775 649 3809 683
rect 3871 649 3905 683
rect 3967 649 4001 683
rect 4063 649 4097 683
rect 4159 649 4193 683
rect 4255 649 4289 683
rect 4351 649 4385 683
rect 4447 649 4481 683
rect 4543 649 4577 683
rect 4639 649 4673 683
rect 4735 649 4769 683
rect 4831 649 4865 683
rect 4927 649 4961 683
rect 5023 649 5057 683
rect 5119 649 5153 683
rect 5215 649 5249 683
rect 5311 649 5345 683
rect 5407 649 5441 683
rect 5503 649 5537 683
rect 5599 649 5633 683
rect 371 340 405 374
rect 1043 340 1077 374
rect 1715 340 1749 374
rect 2387 340 2421 374
rect 2723 340 2757 374
rect 3227 419 3261 448
rect 3227 414 3261 419
rect 3395 340 3429 374
rect 3563 340 3597 374
rect 3899 340 3933 374
rect 4067 340 4101 374
rect 4907 340 4941 374
rect 5579 340 5613 374
rect 119 266 153 300
rect 287 266 321 300
rect 455 266 489 300
rect 623 266 657 300
rect 791 266 825 300
rect 1127 266 1161 300
rect 1463 266 1497 300
rect 1631 266 1665 300
rect 1799 266 1833 300
rect 1967 266 2001 300
rect 2135 266 2169 300
rect 2303 266 2337 300
rect 2471 266 2505 300
rect 2639 266 2673 300
rect 2975 266 3009 300
rect 3143 266 3177 300
rect 3479 266 3513 300
rect 3647 266 3681 300
rect 3815 266 3849 300
rect 3983 266 4017 300
rect 4319 266 4353 300
rect 4487 266 4521 300
rect 4655 266 4689 300
rect 4823 266 4857 300
rect 4991 266 5025 300
rect 5327 266 5361 300
rect 5495 266 5529 300
rect 35 118 69 152
rect 371 205 405 226
rect 371 192 405 205
rect 539 137 573 152
rect 539 118 573 137
rect 707 205 741 226
rect 707 192 741 205
rect 1547 137 1581 152
rect 1547 118 1581 137
rect 1715 137 1749 152
rect 1715 118 1749 137
rect 1883 137 1917 152
rect 1883 118 1917 137
rect 2219 137 2253 152
rect 2219 118 2253 137
rect 2387 137 2421 152
rect 2387 118 2421 137
rect 2891 137 2925 152
rect 2891 118 2925 137
rect 3563 137 3597 152
rect 3563 118 3597 137
rect 3731 137 3765 152
rect 3731 118 3765 137
rect 3899 137 3933 152
rect 3899 118 3933 137
rect 4403 205 4437 226
rect 4403 192 4437 205
rect 4571 137 4605 152
rect 4571 118 4605 137
rect 4739 205 4773 226
rect 4739 192 4773 205
rect 5243 137 5277 152
rect 5243 118 5277 137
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
rect 2719 -17 2753 17
rect 2815 -17 2849 17
rect 2911 -17 2945 17
rect 3007 -17 3041 17
rect 3103 -17 3137 17
rect 3199 -17 3233 17
rect 3295 -17 3329 17
rect 3391 -17 3425 17
rect 3487 -17 3521 17
rect 3583 -17 3617 17
rect 3679 -17 3713 17
rect 3775 -17 3809 17
rect 3871 -17 3905 17
rect 3967 -17 4001 17
rect 4063 -17 4097 17
rect 4159 -17 4193 17
rect 4255 -17 4289 17
rect 4351 -17 4385 17
rect 4447 -17 4481 17
rect 4543 -17 4577 17
rect 4639 -17 4673 17
rect 4735 -17 4769 17
rect 4831 -17 4865 17
rect 4927 -17 4961 17
rect 5023 -17 5057 17
rect 5119 -17 5153 17
rect 5215 -17 5249 17
rect 5311 -17 5345 17
rect 5407 -17 5441 17
rect 5503 -17 5537 17
rect 5599 -17 5633 17
<< metal1 >>
rect 0 683 5664 714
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
rect 2657 649 2719 683
rect 2753 649 2815 683
rect 2849 649 2911 683
rect 2945 649 3007 683
rect 3041 649 3103 683
rect 3137 649 3199 683
rect 3233 649 3295 683
rect 3329 649 3391 683
rect 3425 649 3487 683
rect 3521 649 3583 683
rect 3617 649 3679 683
rect 3713 649 3775 683
rect 3809 649 3871 683
rect 3905 649 3967 683
rect 4001 649 4063 683
rect 4097 649 4159 683
rect 4193 649 4255 683
rect 4289 649 4351 683
rect 4385 649 4447 683
rect 4481 649 4543 683
rect 4577 649 4639 683
rect 4673 649 4735 683
rect 4769 649 4831 683
rect 4865 649 4927 683
rect 4961 649 5023 683
rect 5057 649 5119 683
rect 5153 649 5215 683
rect 5249 649 5311 683
rect 5345 649 5407 683
rect 5441 649 5503 683
rect 5537 649 5599 683
rect 5633 649 5664 683
rect 0 618 5664 649
rect 3554 531 3606 537
rect 3890 531 3942 537
rect 3606 491 3890 519
rect 3554 473 3606 479
rect 3890 473 3942 479
rect 2630 457 2682 463
rect 2882 457 2934 463
rect 2682 417 2882 445
rect 2630 399 2682 405
rect 3221 448 3267 460
rect 3221 445 3227 448
rect 2934 417 3227 445
rect 2882 399 2934 405
rect 3221 414 3227 417
rect 3261 445 3267 448
rect 4310 457 4362 463
rect 3261 417 4310 445
rect 3261 414 3267 417
rect 3221 402 3267 414
rect 4310 399 4362 405
rect 26 383 78 389
rect 365 374 411 386
rect 365 371 371 374
rect 78 343 371 371
rect 26 325 78 331
rect 365 340 371 343
rect 405 371 411 374
rect 446 371 498 389
rect 614 371 666 389
rect 405 343 666 371
rect 405 340 411 343
rect 365 328 411 340
rect 110 300 162 315
rect 110 266 119 300
rect 153 266 162 300
rect 110 223 162 266
rect 278 309 330 315
rect 278 251 330 257
rect 446 300 498 343
rect 446 266 455 300
rect 489 266 498 300
rect 446 251 498 266
rect 614 300 666 343
rect 1034 383 1086 389
rect 1034 325 1086 331
rect 1706 383 1758 389
rect 1706 325 1758 331
rect 2378 383 2430 389
rect 2378 325 2430 331
rect 2714 383 2766 389
rect 2714 325 2766 331
rect 3386 383 3438 389
rect 3386 325 3438 331
rect 3557 374 3603 386
rect 3557 340 3563 374
rect 3597 371 3603 374
rect 3893 374 3939 386
rect 3893 371 3899 374
rect 3597 343 3899 371
rect 3597 340 3603 343
rect 3557 328 3603 340
rect 3893 340 3899 343
rect 3933 340 3939 374
rect 3893 328 3939 340
rect 4058 383 4110 389
rect 4058 325 4110 331
rect 4898 383 4950 389
rect 4898 325 4950 331
rect 5570 383 5622 389
rect 5570 325 5622 331
rect 614 266 623 300
rect 657 266 666 300
rect 614 251 666 266
rect 782 309 834 315
rect 782 251 834 257
rect 1118 309 1170 315
rect 1118 251 1170 257
rect 1454 309 1506 315
rect 1454 251 1506 257
rect 1622 309 1674 315
rect 1622 251 1674 257
rect 1790 309 1842 315
rect 1790 251 1842 257
rect 1958 309 2010 315
rect 1958 251 2010 257
rect 2126 309 2178 315
rect 2126 251 2178 257
rect 2294 309 2346 315
rect 2294 251 2346 257
rect 2462 309 2514 315
rect 2462 251 2514 257
rect 2630 309 2682 315
rect 2630 251 2682 257
rect 2966 309 3018 315
rect 2966 251 3018 257
rect 3134 300 3186 315
rect 3134 266 3143 300
rect 3177 266 3186 300
rect 365 226 411 238
rect 110 195 304 223
rect 110 177 162 195
rect 365 192 371 226
rect 405 223 411 226
rect 701 226 747 238
rect 701 223 707 226
rect 405 195 707 223
rect 405 192 411 195
rect 365 180 411 192
rect 701 192 707 195
rect 741 192 747 226
rect 701 180 747 192
rect 3134 223 3186 266
rect 3470 300 3522 315
rect 3470 266 3479 300
rect 3513 266 3522 300
rect 3470 223 3522 266
rect 3638 309 3690 315
rect 3638 251 3690 257
rect 3806 309 3858 315
rect 3806 251 3858 257
rect 3974 300 4026 315
rect 3974 266 3983 300
rect 4017 266 4026 300
rect 3974 223 4026 266
rect 4310 309 4362 315
rect 4310 251 4362 257
rect 4478 309 4530 315
rect 4478 251 4530 257
rect 4646 309 4698 315
rect 4646 251 4698 257
rect 4814 309 4866 315
rect 4814 251 4866 257
rect 4982 309 5034 315
rect 4982 251 5034 257
rect 5318 300 5370 315
rect 5318 266 5327 300
rect 5361 266 5370 300
rect 4397 226 4443 238
rect 4397 223 4403 226
rect 3134 195 4403 223
rect 3134 177 3186 195
rect 3470 177 3522 195
rect 3974 177 4026 195
rect 4397 192 4403 195
rect 4437 223 4443 226
rect 4733 226 4779 238
rect 4733 223 4739 226
rect 4437 195 4739 223
rect 4437 192 4443 195
rect 4397 180 4443 192
rect 4733 192 4739 195
rect 4773 223 4779 226
rect 4898 235 4950 241
rect 4773 195 4898 223
rect 4773 192 4779 195
rect 4733 180 4779 192
rect 5318 223 5370 266
rect 5486 309 5538 315
rect 5486 251 5538 257
rect 4950 195 5370 223
rect 4898 177 4950 183
rect 5318 177 5370 195
rect 26 161 78 167
rect 26 103 78 109
rect 530 161 582 167
rect 530 103 582 109
rect 1538 161 1590 167
rect 1538 103 1590 109
rect 1706 161 1758 167
rect 1706 103 1758 109
rect 1874 161 1926 167
rect 1874 103 1926 109
rect 2210 161 2262 167
rect 2210 103 2262 109
rect 2378 161 2430 167
rect 2378 103 2430 109
rect 2882 161 2934 167
rect 2882 103 2934 109
rect 3554 161 3606 167
rect 3554 103 3606 109
rect 3722 161 3774 167
rect 3722 103 3774 109
rect 3890 161 3942 167
rect 3890 103 3942 109
rect 4562 161 4614 167
rect 4562 103 4614 109
rect 5234 161 5286 167
rect 5234 103 5286 109
rect 0 17 5664 48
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
rect 2657 -17 2719 17
rect 2753 -17 2815 17
rect 2849 -17 2911 17
rect 2945 -17 3007 17
rect 3041 -17 3103 17
rect 3137 -17 3199 17
rect 3233 -17 3295 17
rect 3329 -17 3391 17
rect 3425 -17 3487 17
rect 3521 -17 3583 17
rect 3617 -17 3679 17
rect 3713 -17 3775 17
rect 3809 -17 3871 17
rect 3905 -17 3967 17
rect 4001 -17 4063 17
rect 4097 -17 4159 17
rect 4193 -17 4255 17
rect 4289 -17 4351 17
rect 4385 -17 4447 17
rect 4481 -17 4543 17
rect 4577 -17 4639 17
rect 4673 -17 4735 17
rect 4769 -17 4831 17
rect 4865 -17 4927 17
rect 4961 -17 5023 17
rect 5057 -17 5119 17
rect 5153 -17 5215 17
rect 5249 -17 5311 17
rect 5345 -17 5407 17
rect 5441 -17 5503 17
rect 5537 -17 5599 17
rect 5633 -17 5664 17
rect 0 -48 5664 -17
<< via1 >>
rect 3554 479 3606 531
rect 3890 479 3942 531
rect 2630 405 2682 457
rect 2882 405 2934 457
rect 4310 405 4362 457
rect 26 331 78 383
rect 278 300 330 309
rect 278 266 287 300
rect 287 266 321 300
rect 321 266 330 300
rect 278 257 330 266
rect 1034 374 1086 383
rect 1034 340 1043 374
rect 1043 340 1077 374
rect 1077 340 1086 374
rect 1034 331 1086 340
rect 1706 374 1758 383
rect 1706 340 1715 374
rect 1715 340 1749 374
rect 1749 340 1758 374
rect 1706 331 1758 340
rect 2378 374 2430 383
rect 2378 340 2387 374
rect 2387 340 2421 374
rect 2421 340 2430 374
rect 2378 331 2430 340
rect 2714 374 2766 383
rect 2714 340 2723 374
rect 2723 340 2757 374
rect 2757 340 2766 374
rect 2714 331 2766 340
rect 3386 374 3438 383
rect 3386 340 3395 374
rect 3395 340 3429 374
rect 3429 340 3438 374
rect 3386 331 3438 340
rect 4058 374 4110 383
rect 4058 340 4067 374
rect 4067 340 4101 374
rect 4101 340 4110 374
rect 4058 331 4110 340
rect 4898 374 4950 383
rect 4898 340 4907 374
rect 4907 340 4941 374
rect 4941 340 4950 374
rect 4898 331 4950 340
rect 5570 374 5622 383
rect 5570 340 5579 374
rect 5579 340 5613 374
rect 5613 340 5622 374
rect 5570 331 5622 340
rect 782 300 834 309
rect 782 266 791 300
rect 791 266 825 300
rect 825 266 834 300
rect 782 257 834 266
rect 1118 300 1170 309
rect 1118 266 1127 300
rect 1127 266 1161 300
rect 1161 266 1170 300
rect 1118 257 1170 266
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
rect 1958 300 2010 309
rect 1958 266 1967 300
rect 1967 266 2001 300
rect 2001 266 2010 300
rect 1958 257 2010 266
rect 2126 300 2178 309
rect 2126 266 2135 300
rect 2135 266 2169 300
rect 2169 266 2178 300
rect 2126 257 2178 266
rect 2294 300 2346 309
rect 2294 266 2303 300
rect 2303 266 2337 300
rect 2337 266 2346 300
rect 2294 257 2346 266
rect 2462 300 2514 309
rect 2462 266 2471 300
rect 2471 266 2505 300
rect 2505 266 2514 300
rect 2462 257 2514 266
rect 2630 300 2682 309
rect 2630 266 2639 300
rect 2639 266 2673 300
rect 2673 266 2682 300
rect 2630 257 2682 266
rect 2966 300 3018 309
rect 2966 266 2975 300
rect 2975 266 3009 300
rect 3009 266 3018 300
rect 2966 257 3018 266
rect 3638 300 3690 309
rect 3638 266 3647 300
rect 3647 266 3681 300
rect 3681 266 3690 300
rect 3638 257 3690 266
rect 3806 300 3858 309
rect 3806 266 3815 300
rect 3815 266 3849 300
rect 3849 266 3858 300
rect 3806 257 3858 266
rect 4310 300 4362 309
rect 4310 266 4319 300
rect 4319 266 4353 300
rect 4353 266 4362 300
rect 4310 257 4362 266
rect 4478 300 4530 309
rect 4478 266 4487 300
rect 4487 266 4521 300
rect 4521 266 4530 300
rect 4478 257 4530 266
rect 4646 300 4698 309
rect 4646 266 4655 300
rect 4655 266 4689 300
rect 4689 266 4698 300
rect 4646 257 4698 266
rect 4814 300 4866 309
rect 4814 266 4823 300
rect 4823 266 4857 300
rect 4857 266 4866 300
rect 4814 257 4866 266
rect 4982 300 5034 309
rect 4982 266 4991 300
rect 4991 266 5025 300
rect 5025 266 5034 300
rect 4982 257 5034 266
rect 4898 183 4950 235
rect 5486 300 5538 309
rect 5486 266 5495 300
rect 5495 266 5529 300
rect 5529 266 5538 300
rect 5486 257 5538 266
rect 26 152 78 161
rect 26 118 35 152
rect 35 118 69 152
rect 69 118 78 152
rect 26 109 78 118
rect 530 152 582 161
rect 530 118 539 152
rect 539 118 573 152
rect 573 118 582 152
rect 530 109 582 118
rect 1538 152 1590 161
rect 1538 118 1547 152
rect 1547 118 1581 152
rect 1581 118 1590 152
rect 1538 109 1590 118
rect 1706 152 1758 161
rect 1706 118 1715 152
rect 1715 118 1749 152
rect 1749 118 1758 152
rect 1706 109 1758 118
rect 1874 152 1926 161
rect 1874 118 1883 152
rect 1883 118 1917 152
rect 1917 118 1926 152
rect 1874 109 1926 118
rect 2210 152 2262 161
rect 2210 118 2219 152
rect 2219 118 2253 152
rect 2253 118 2262 152
rect 2210 109 2262 118
rect 2378 152 2430 161
rect 2378 118 2387 152
rect 2387 118 2421 152
rect 2421 118 2430 152
rect 2378 109 2430 118
rect 2882 152 2934 161
rect 2882 118 2891 152
rect 2891 118 2925 152
rect 2925 118 2934 152
rect 2882 109 2934 118
rect 3554 152 3606 161
rect 3554 118 3563 152
rect 3563 118 3597 152
rect 3597 118 3606 152
rect 3554 109 3606 118
rect 3722 152 3774 161
rect 3722 118 3731 152
rect 3731 118 3765 152
rect 3765 118 3774 152
rect 3722 109 3774 118
rect 3890 152 3942 161
rect 3890 118 3899 152
rect 3899 118 3933 152
rect 3933 118 3942 152
rect 3890 109 3942 118
rect 4562 152 4614 161
rect 4562 118 4571 152
rect 4571 118 4605 152
rect 4605 118 4614 152
rect 4562 109 4614 118
rect 5234 152 5286 161
rect 5234 118 5243 152
rect 5243 118 5277 152
rect 5277 118 5286 152
rect 5234 109 5286 118
<< metal2 >>
rect 2460 595 2516 604
rect 2460 530 2516 539
rect 4980 595 5036 604
rect 3554 531 3606 537
rect 1704 469 1760 478
rect 1704 404 1760 413
rect 2376 469 2432 478
rect 2376 404 2432 413
rect 26 383 78 389
rect 1034 383 1086 389
rect 26 161 78 331
rect 528 343 584 352
rect 278 309 330 315
rect 1032 343 1034 352
rect 1706 383 1758 404
rect 1086 343 1088 352
rect 528 278 584 287
rect 782 309 834 315
rect 278 226 330 257
rect 276 217 332 226
rect 276 152 332 161
rect 530 161 582 278
rect 1620 343 1676 352
rect 1032 278 1088 287
rect 1118 309 1170 315
rect 782 226 834 257
rect 1118 226 1170 257
rect 1454 309 1506 315
rect 1620 278 1622 287
rect 1454 226 1506 257
rect 1674 278 1676 287
rect 2378 383 2430 404
rect 1622 251 1674 257
rect 26 103 78 109
rect 780 217 836 226
rect 780 152 836 161
rect 1116 217 1172 226
rect 1116 152 1172 161
rect 1452 217 1508 226
rect 1452 152 1508 161
rect 1538 161 1590 167
rect 530 103 582 109
rect 1538 100 1590 109
rect 1706 161 1758 331
rect 1788 343 1844 352
rect 2292 343 2348 352
rect 1788 278 1790 287
rect 1842 278 1844 287
rect 1958 309 2010 315
rect 1790 251 1842 257
rect 1958 226 2010 257
rect 2126 309 2178 315
rect 2292 278 2294 287
rect 2126 226 2178 257
rect 2346 278 2348 287
rect 2294 251 2346 257
rect 1956 217 2012 226
rect 1706 103 1758 109
rect 1874 161 1926 167
rect 1956 152 2012 161
rect 2124 217 2180 226
rect 2124 152 2180 161
rect 2210 161 2262 167
rect 1874 100 1926 109
rect 2210 100 2262 109
rect 2378 161 2430 331
rect 2462 309 2514 530
rect 2712 469 2768 478
rect 2462 251 2514 257
rect 2630 457 2682 463
rect 2630 309 2682 405
rect 2964 469 3020 478
rect 2712 404 2768 413
rect 2882 457 2934 463
rect 2714 383 2766 404
rect 2714 325 2766 331
rect 2630 251 2682 257
rect 2378 103 2430 109
rect 2882 161 2934 405
rect 2964 404 3020 413
rect 2966 309 3018 404
rect 2966 251 3018 257
rect 3386 383 3438 389
rect 2882 103 2934 109
rect 3386 100 3438 331
rect 3554 161 3606 479
rect 3890 531 3942 537
rect 4980 530 5036 539
rect 5232 595 5288 604
rect 5232 530 5288 539
rect 5568 595 5624 604
rect 5568 530 5624 539
rect 3636 469 3692 478
rect 3636 404 3692 413
rect 3804 469 3860 478
rect 3804 404 3860 413
rect 3638 309 3690 404
rect 3638 251 3690 257
rect 3806 309 3858 404
rect 3806 251 3858 257
rect 3554 103 3606 109
rect 3722 161 3774 167
rect 3722 100 3774 109
rect 3890 161 3942 479
rect 4560 469 4616 478
rect 4310 457 4362 463
rect 3890 103 3942 109
rect 4058 383 4110 389
rect 4058 100 4110 331
rect 4310 309 4362 405
rect 4560 404 4616 413
rect 4310 251 4362 257
rect 4478 309 4530 315
rect 4478 226 4530 257
rect 4476 217 4532 226
rect 4476 152 4532 161
rect 4562 161 4614 404
rect 4898 383 4950 389
rect 4812 343 4868 352
rect 4646 309 4698 315
rect 4812 278 4814 287
rect 4646 226 4698 257
rect 4866 278 4868 287
rect 4814 251 4866 257
rect 4898 235 4950 331
rect 4982 309 5034 530
rect 4982 251 5034 257
rect 4644 217 4700 226
rect 4898 177 4950 183
rect 4644 152 4700 161
rect 5234 161 5286 530
rect 5484 469 5540 478
rect 5484 404 5540 413
rect 5486 309 5538 404
rect 5570 383 5622 530
rect 5570 325 5622 331
rect 5486 251 5538 257
rect 4562 103 4614 109
rect 5234 103 5286 109
rect 1536 91 1592 100
rect 1536 26 1592 35
rect 1872 91 1928 100
rect 1872 26 1928 35
rect 2208 91 2264 100
rect 2208 26 2264 35
rect 3384 91 3440 100
rect 3384 26 3440 35
rect 3720 91 3776 100
rect 3720 26 3776 35
rect 4056 91 4112 100
rect 4056 26 4112 35
<< via2 >>
rect 2460 539 2516 595
rect 4980 539 5036 595
rect 1704 413 1760 469
rect 2376 413 2432 469
rect 528 287 584 343
rect 1032 331 1034 343
rect 1034 331 1086 343
rect 1086 331 1088 343
rect 276 161 332 217
rect 1032 287 1088 331
rect 1620 309 1676 343
rect 1620 287 1622 309
rect 1622 287 1674 309
rect 1674 287 1676 309
rect 780 161 836 217
rect 1116 161 1172 217
rect 1452 161 1508 217
rect 1788 309 1844 343
rect 1788 287 1790 309
rect 1790 287 1842 309
rect 1842 287 1844 309
rect 2292 309 2348 343
rect 2292 287 2294 309
rect 2294 287 2346 309
rect 2346 287 2348 309
rect 1956 161 2012 217
rect 2124 161 2180 217
rect 2712 413 2768 469
rect 2964 413 3020 469
rect 5232 539 5288 595
rect 5568 539 5624 595
rect 3636 413 3692 469
rect 3804 413 3860 469
rect 4560 413 4616 469
rect 4476 161 4532 217
rect 4812 309 4868 343
rect 4812 287 4814 309
rect 4814 287 4866 309
rect 4866 287 4868 309
rect 4644 161 4700 217
rect 5484 413 5540 469
rect 1536 35 1592 91
rect 1872 35 1928 91
rect 2208 35 2264 91
rect 3384 35 3440 91
rect 3720 35 3776 91
rect 4056 35 4112 91
<< metal3 >>
rect 2455 597 2521 600
rect 4975 597 5041 600
rect 5227 597 5293 600
rect 5563 597 5629 600
rect 2455 595 5629 597
rect 2455 539 2460 595
rect 2516 539 4980 595
rect 5036 539 5232 595
rect 5288 539 5568 595
rect 5624 539 5629 595
rect 2455 537 5629 539
rect 2455 534 2521 537
rect 4975 534 5041 537
rect 5227 534 5293 537
rect 5563 534 5629 537
rect 1699 471 1765 474
rect 2371 471 2437 474
rect 2707 471 2773 474
rect 2959 471 3025 474
rect 3631 471 3697 474
rect 3799 471 3865 474
rect 4555 471 4621 474
rect 5479 471 5545 474
rect 1699 469 5545 471
rect 1699 413 1704 469
rect 1760 413 2376 469
rect 2432 413 2712 469
rect 2768 413 2964 469
rect 3020 413 3636 469
rect 3692 413 3804 469
rect 3860 413 4560 469
rect 4616 413 5484 469
rect 5540 413 5545 469
rect 1699 411 5545 413
rect 1699 408 1765 411
rect 2371 408 2437 411
rect 2707 408 2773 411
rect 2959 408 3025 411
rect 3631 408 3697 411
rect 3799 408 3865 411
rect 4555 408 4621 411
rect 5479 408 5545 411
rect 523 345 589 348
rect 1027 345 1093 348
rect 1615 345 1681 348
rect 1783 345 1849 348
rect 2287 345 2353 348
rect 4807 345 4873 348
rect 523 343 4873 345
rect 523 287 528 343
rect 584 287 1032 343
rect 1088 287 1620 343
rect 1676 287 1788 343
rect 1844 287 2292 343
rect 2348 287 4812 343
rect 4868 287 4873 343
rect 523 285 4873 287
rect 523 282 589 285
rect 1027 282 1093 285
rect 1615 282 1681 285
rect 1783 282 1849 285
rect 2287 282 2353 285
rect 4807 282 4873 285
rect 271 219 337 222
rect 775 219 841 222
rect 1111 219 1177 222
rect 1447 219 1513 222
rect 1951 219 2017 222
rect 2119 219 2185 222
rect 4471 219 4537 222
rect 4639 219 4705 222
rect 271 217 4705 219
rect 271 161 276 217
rect 332 161 780 217
rect 836 161 1116 217
rect 1172 161 1452 217
rect 1508 161 1956 217
rect 2012 161 2124 217
rect 2180 161 4476 217
rect 4532 161 4644 217
rect 4700 161 4705 217
rect 271 159 4705 161
rect 271 156 337 159
rect 775 156 841 159
rect 1111 156 1177 159
rect 1447 156 1513 159
rect 1951 156 2017 159
rect 2119 156 2185 159
rect 4471 156 4537 159
rect 4639 156 4705 159
rect 1531 93 1597 96
rect 1867 93 1933 96
rect 2203 93 2269 96
rect 1531 91 2269 93
rect 1531 35 1536 91
rect 1592 35 1872 91
rect 1928 35 2208 91
rect 2264 35 2269 91
rect 1531 33 2269 35
rect 1531 30 1597 33
rect 1867 30 1933 33
rect 2203 30 2269 33
rect 3379 93 3445 96
rect 3715 93 3781 96
rect 4051 93 4117 96
rect 3379 91 4117 93
rect 3379 35 3384 91
rect 3440 35 3720 91
rect 3776 35 4056 91
rect 4112 35 4117 91
rect 3379 33 4117 35
rect 3379 30 3445 33
rect 3715 30 3781 33
rect 4051 30 4117 33
<< labels >>
rlabel metal1 2001 251 2010 257 0 CLK
port 1 nsew clock input
rlabel metal1 110 177 162 315 0 D
port 2 nsew signal input
rlabel metal1 3429 325 3438 331 0 Q
port 3 nsew signal output
rlabel metal1 449 254 495 312 0 X
rlabel metal1 1665 254 1671 257 0 Y
rlabel metal1 2505 254 2511 257 0 X2
rlabel metal1 2673 254 2679 257 0 X0
rlabel metal1 3009 254 3015 257 0 X1
rlabel metal1 3137 254 3183 312 0 X3
rlabel metal1 365 180 411 238 0 n2
rlabel metal1 1581 103 1590 109 0 n3
rlabel metal1 3557 328 3603 386 0 n4
rlabel metal1 3597 103 3606 109 0 n5
rlabel metal1 0 -48 5664 48 0 VGND
port 4 nsew ground bidirectional
rlabel metal1 0 618 5664 714 0 VPWR
port 5 nsew power bidirectional
rlabel nwell 0 617 5664 666 0 VPB
port 6 nsew power bidirectional
rlabel pwell 0 0 5664 49 0 VNB
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 5664 666
string MASKHINTS_NPC 0 246 5664 320
string MASKHINTS_NSDM 0 54 5664 254
string MASKHINTS_PSDM 0 334 5664 610
string us_drive 1
string us_function dice_tspc
string us_template hs333
<< end >>
