magic
tech sky130A
magscale 1 2
timestamp 1797402743
<< checkpaint >>
rect -1298 -944 7154 1974
rect -1260 -1308 7116 -944
<< nwell >>
rect -38 316 5894 714
<< pwell >>
rect 0 0 5856 49
<< nmos >>
rect 121 100 151 228
rect 289 100 319 228
rect 457 144 487 228
rect 1465 80 1495 228
rect 1801 80 1831 228
rect 2305 144 2335 228
rect 2473 144 2503 228
rect 2809 144 2839 228
rect 3145 80 3175 228
rect 3481 80 3511 228
rect 3985 80 4015 228
rect 4153 80 4183 228
rect 4657 80 4687 228
rect 4825 80 4855 228
rect 4993 80 5023 228
rect 5161 144 5191 228
<< pmos >>
rect 625 360 655 584
rect 793 360 823 584
rect 961 360 991 444
rect 1297 360 1327 528
rect 1801 360 1831 470
rect 1969 360 1999 528
rect 2137 360 2167 528
rect 2809 360 2839 444
rect 3313 360 3343 444
rect 3817 360 3847 584
rect 4321 360 4351 584
rect 4489 360 4519 528
rect 5329 360 5359 584
rect 5497 360 5527 584
rect 5665 360 5695 444
<< ndiff >>
rect 27 215 121 228
rect 27 181 35 215
rect 69 181 121 215
rect 27 147 121 181
rect 27 113 35 147
rect 69 113 121 147
rect 27 100 121 113
rect 151 215 289 228
rect 151 181 203 215
rect 237 181 289 215
rect 151 147 289 181
rect 151 113 203 147
rect 237 113 289 147
rect 151 100 289 113
rect 319 215 457 228
rect 319 181 371 215
rect 405 181 457 215
rect 319 147 457 181
rect 319 113 371 147
rect 405 144 457 147
rect 487 203 581 228
rect 487 169 539 203
rect 573 169 581 203
rect 487 144 581 169
rect 1371 205 1465 228
rect 1371 171 1379 205
rect 1413 171 1465 205
rect 405 113 413 144
rect 1371 137 1465 171
rect 319 100 413 113
rect 1371 103 1379 137
rect 1413 103 1465 137
rect 1371 80 1465 103
rect 1495 205 1589 228
rect 1495 171 1547 205
rect 1581 171 1589 205
rect 1495 137 1589 171
rect 1495 103 1547 137
rect 1581 103 1589 137
rect 1495 80 1589 103
rect 1707 205 1801 228
rect 1707 171 1715 205
rect 1749 171 1801 205
rect 1707 137 1801 171
rect 1707 103 1715 137
rect 1749 103 1801 137
rect 1707 80 1801 103
rect 1831 205 1925 228
rect 1831 171 1883 205
rect 1917 171 1925 205
rect 1831 137 1925 171
rect 2211 203 2305 228
rect 2211 169 2219 203
rect 2253 169 2305 203
rect 2211 144 2305 169
rect 2335 203 2473 228
rect 2335 169 2387 203
rect 2421 169 2473 203
rect 2335 144 2473 169
rect 2503 203 2597 228
rect 2503 169 2555 203
rect 2589 169 2597 203
rect 2503 144 2597 169
rect 2715 203 2809 228
rect 2715 169 2723 203
rect 2757 169 2809 203
rect 2715 144 2809 169
rect 2839 203 2933 228
rect 2839 169 2891 203
rect 2925 169 2933 203
rect 2839 144 2933 169
rect 3051 205 3145 228
rect 3051 171 3059 205
rect 3093 171 3145 205
rect 1831 103 1883 137
rect 1917 103 1925 137
rect 3051 137 3145 171
rect 1831 80 1925 103
rect 3051 103 3059 137
rect 3093 103 3145 137
rect 3051 80 3145 103
rect 3175 205 3269 228
rect 3175 171 3227 205
rect 3261 171 3269 205
rect 3175 137 3269 171
rect 3175 103 3227 137
rect 3261 103 3269 137
rect 3175 80 3269 103
rect 3387 205 3481 228
rect 3387 171 3395 205
rect 3429 171 3481 205
rect 3387 137 3481 171
rect 3387 103 3395 137
rect 3429 103 3481 137
rect 3387 80 3481 103
rect 3511 205 3605 228
rect 3511 171 3563 205
rect 3597 171 3605 205
rect 3511 137 3605 171
rect 3511 103 3563 137
rect 3597 103 3605 137
rect 3511 80 3605 103
rect 3891 205 3985 228
rect 3891 171 3899 205
rect 3933 171 3985 205
rect 3891 137 3985 171
rect 3891 103 3899 137
rect 3933 103 3985 137
rect 3891 80 3985 103
rect 4015 205 4153 228
rect 4015 171 4067 205
rect 4101 171 4153 205
rect 4015 137 4153 171
rect 4015 103 4067 137
rect 4101 103 4153 137
rect 4015 80 4153 103
rect 4183 205 4277 228
rect 4183 171 4235 205
rect 4269 171 4277 205
rect 4183 137 4277 171
rect 4183 103 4235 137
rect 4269 103 4277 137
rect 4183 80 4277 103
rect 4563 205 4657 228
rect 4563 171 4571 205
rect 4605 171 4657 205
rect 4563 137 4657 171
rect 4563 103 4571 137
rect 4605 103 4657 137
rect 4563 80 4657 103
rect 4687 205 4825 228
rect 4687 171 4739 205
rect 4773 171 4825 205
rect 4687 137 4825 171
rect 4687 103 4739 137
rect 4773 103 4825 137
rect 4687 80 4825 103
rect 4855 205 4993 228
rect 4855 171 4907 205
rect 4941 171 4993 205
rect 4855 137 4993 171
rect 4855 103 4907 137
rect 4941 103 4993 137
rect 4855 80 4993 103
rect 5023 205 5161 228
rect 5023 171 5075 205
rect 5109 171 5161 205
rect 5023 144 5161 171
rect 5191 203 5285 228
rect 5191 169 5243 203
rect 5277 169 5285 203
rect 5191 144 5285 169
rect 5023 137 5117 144
rect 5023 103 5075 137
rect 5109 103 5117 137
rect 5023 80 5117 103
<< pdiff >>
rect 531 557 625 584
rect 531 523 539 557
rect 573 523 625 557
rect 531 489 625 523
rect 531 455 539 489
rect 573 455 625 489
rect 531 421 625 455
rect 531 387 539 421
rect 573 387 625 421
rect 531 360 625 387
rect 655 557 793 584
rect 655 523 707 557
rect 741 523 793 557
rect 655 489 793 523
rect 655 455 707 489
rect 741 455 793 489
rect 655 421 793 455
rect 655 387 707 421
rect 741 387 793 421
rect 655 360 793 387
rect 823 557 917 584
rect 823 523 875 557
rect 909 523 917 557
rect 3723 557 3817 584
rect 823 489 917 523
rect 823 455 875 489
rect 909 455 917 489
rect 1203 495 1297 528
rect 823 444 917 455
rect 1203 461 1211 495
rect 1245 461 1297 495
rect 823 421 961 444
rect 823 387 875 421
rect 909 387 961 421
rect 823 360 961 387
rect 991 419 1085 444
rect 991 385 1043 419
rect 1077 385 1085 419
rect 991 360 1085 385
rect 1203 427 1297 461
rect 1203 393 1211 427
rect 1245 393 1297 427
rect 1203 360 1297 393
rect 1327 495 1421 528
rect 1327 461 1379 495
rect 1413 461 1421 495
rect 1875 495 1969 528
rect 1875 470 1883 495
rect 1327 427 1421 461
rect 1327 393 1379 427
rect 1413 393 1421 427
rect 1327 360 1421 393
rect 1707 432 1801 470
rect 1707 398 1715 432
rect 1749 398 1801 432
rect 1707 360 1801 398
rect 1831 461 1883 470
rect 1917 461 1969 495
rect 1831 427 1969 461
rect 1831 393 1883 427
rect 1917 393 1969 427
rect 1831 360 1969 393
rect 1999 495 2137 528
rect 1999 461 2051 495
rect 2085 461 2137 495
rect 1999 427 2137 461
rect 1999 393 2051 427
rect 2085 393 2137 427
rect 1999 360 2137 393
rect 2167 495 2261 528
rect 2167 461 2219 495
rect 2253 461 2261 495
rect 3723 523 3731 557
rect 3765 523 3817 557
rect 3723 489 3817 523
rect 2167 427 2261 461
rect 3723 455 3731 489
rect 3765 455 3817 489
rect 2167 393 2219 427
rect 2253 393 2261 427
rect 2167 360 2261 393
rect 2715 419 2809 444
rect 2715 385 2723 419
rect 2757 385 2809 419
rect 2715 360 2809 385
rect 2839 419 2933 444
rect 2839 385 2891 419
rect 2925 385 2933 419
rect 2839 360 2933 385
rect 3219 419 3313 444
rect 3219 385 3227 419
rect 3261 385 3313 419
rect 3219 360 3313 385
rect 3343 419 3437 444
rect 3343 385 3395 419
rect 3429 385 3437 419
rect 3343 360 3437 385
rect 3723 421 3817 455
rect 3723 387 3731 421
rect 3765 387 3817 421
rect 3723 360 3817 387
rect 3847 557 3941 584
rect 3847 523 3899 557
rect 3933 523 3941 557
rect 3847 489 3941 523
rect 3847 455 3899 489
rect 3933 455 3941 489
rect 3847 421 3941 455
rect 3847 387 3899 421
rect 3933 387 3941 421
rect 3847 360 3941 387
rect 4227 557 4321 584
rect 4227 523 4235 557
rect 4269 523 4321 557
rect 4227 489 4321 523
rect 4227 455 4235 489
rect 4269 455 4321 489
rect 4227 421 4321 455
rect 4227 387 4235 421
rect 4269 387 4321 421
rect 4227 360 4321 387
rect 4351 557 4445 584
rect 4351 523 4403 557
rect 4437 528 4445 557
rect 5235 557 5329 584
rect 4437 523 4489 528
rect 4351 489 4489 523
rect 4351 455 4403 489
rect 4437 455 4489 489
rect 4351 421 4489 455
rect 4351 387 4403 421
rect 4437 387 4489 421
rect 4351 360 4489 387
rect 4519 495 4613 528
rect 4519 461 4571 495
rect 4605 461 4613 495
rect 4519 427 4613 461
rect 4519 393 4571 427
rect 4605 393 4613 427
rect 4519 360 4613 393
rect 5235 523 5243 557
rect 5277 523 5329 557
rect 5235 489 5329 523
rect 5235 455 5243 489
rect 5277 455 5329 489
rect 5235 421 5329 455
rect 5235 387 5243 421
rect 5277 387 5329 421
rect 5235 360 5329 387
rect 5359 557 5497 584
rect 5359 523 5411 557
rect 5445 523 5497 557
rect 5359 489 5497 523
rect 5359 455 5411 489
rect 5445 455 5497 489
rect 5359 421 5497 455
rect 5359 387 5411 421
rect 5445 387 5497 421
rect 5359 360 5497 387
rect 5527 557 5621 584
rect 5527 523 5579 557
rect 5613 523 5621 557
rect 5527 489 5621 523
rect 5527 455 5579 489
rect 5613 455 5621 489
rect 5527 444 5621 455
rect 5527 421 5665 444
rect 5527 387 5579 421
rect 5613 387 5665 421
rect 5527 360 5665 387
rect 5695 419 5789 444
rect 5695 385 5747 419
rect 5781 385 5789 419
rect 5695 360 5789 385
<< ndiffc >>
rect 35 181 69 215
rect 35 113 69 147
rect 203 181 237 215
rect 203 113 237 147
rect 371 181 405 215
rect 371 113 405 147
rect 539 169 573 203
rect 1379 171 1413 205
rect 1379 103 1413 137
rect 1547 171 1581 205
rect 1547 103 1581 137
rect 1715 171 1749 205
rect 1715 103 1749 137
rect 1883 171 1917 205
rect 2219 169 2253 203
rect 2387 169 2421 203
rect 2555 169 2589 203
rect 2723 169 2757 203
rect 2891 169 2925 203
rect 3059 171 3093 205
rect 1883 103 1917 137
rect 3059 103 3093 137
rect 3227 171 3261 205
rect 3227 103 3261 137
rect 3395 171 3429 205
rect 3395 103 3429 137
rect 3563 171 3597 205
rect 3563 103 3597 137
rect 3899 171 3933 205
rect 3899 103 3933 137
rect 4067 171 4101 205
rect 4067 103 4101 137
rect 4235 171 4269 205
rect 4235 103 4269 137
rect 4571 171 4605 205
rect 4571 103 4605 137
rect 4739 171 4773 205
rect 4739 103 4773 137
rect 4907 171 4941 205
rect 4907 103 4941 137
rect 5075 171 5109 205
rect 5243 169 5277 203
rect 5075 103 5109 137
<< pdiffc >>
rect 539 523 573 557
rect 539 455 573 489
rect 539 387 573 421
rect 707 523 741 557
rect 707 455 741 489
rect 707 387 741 421
rect 875 523 909 557
rect 875 455 909 489
rect 1211 461 1245 495
rect 875 387 909 421
rect 1043 385 1077 419
rect 1211 393 1245 427
rect 1379 461 1413 495
rect 1379 393 1413 427
rect 1715 398 1749 432
rect 1883 461 1917 495
rect 1883 393 1917 427
rect 2051 461 2085 495
rect 2051 393 2085 427
rect 2219 461 2253 495
rect 3731 523 3765 557
rect 3731 455 3765 489
rect 2219 393 2253 427
rect 2723 385 2757 419
rect 2891 385 2925 419
rect 3227 385 3261 419
rect 3395 385 3429 419
rect 3731 387 3765 421
rect 3899 523 3933 557
rect 3899 455 3933 489
rect 3899 387 3933 421
rect 4235 523 4269 557
rect 4235 455 4269 489
rect 4235 387 4269 421
rect 4403 523 4437 557
rect 4403 455 4437 489
rect 4403 387 4437 421
rect 4571 461 4605 495
rect 4571 393 4605 427
rect 5243 523 5277 557
rect 5243 455 5277 489
rect 5243 387 5277 421
rect 5411 523 5445 557
rect 5411 455 5445 489
rect 5411 387 5445 421
rect 5579 523 5613 557
rect 5579 455 5613 489
rect 5579 387 5613 421
rect 5747 385 5781 419
<< poly >>
rect 625 584 655 610
rect 793 584 823 610
rect 3817 584 3847 610
rect 4321 584 4351 610
rect 5329 584 5359 610
rect 5497 584 5527 610
rect 1297 528 1327 554
rect 1969 528 1999 554
rect 2137 528 2167 554
rect 961 444 991 470
rect 1801 470 1831 496
rect 2809 444 2839 470
rect 3313 444 3343 470
rect 4489 528 4519 554
rect 5665 444 5695 470
rect 625 316 655 360
rect 793 316 823 360
rect 961 316 991 360
rect 1297 316 1327 360
rect 1801 316 1831 360
rect 1969 316 1999 360
rect 2137 316 2167 360
rect 2809 316 2839 360
rect 3313 316 3343 360
rect 3817 316 3847 360
rect 4321 316 4351 360
rect 4489 316 4519 360
rect 5329 316 5359 360
rect 5497 316 5527 360
rect 5665 316 5695 360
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
rect 949 300 1003 316
rect 949 266 959 300
rect 993 266 1003 300
rect 949 250 1003 266
rect 1285 300 1339 316
rect 1285 266 1295 300
rect 1329 266 1339 300
rect 1285 250 1339 266
rect 1453 300 1507 316
rect 1453 266 1463 300
rect 1497 266 1507 300
rect 1453 250 1507 266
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
rect 2797 300 2851 316
rect 2797 266 2807 300
rect 2841 266 2851 300
rect 2797 250 2851 266
rect 3133 300 3187 316
rect 3133 266 3143 300
rect 3177 266 3187 300
rect 3133 250 3187 266
rect 3301 300 3355 316
rect 3301 266 3311 300
rect 3345 266 3355 300
rect 3301 250 3355 266
rect 3469 300 3523 316
rect 3469 266 3479 300
rect 3513 266 3523 300
rect 3469 250 3523 266
rect 3805 300 3859 316
rect 3805 266 3815 300
rect 3849 266 3859 300
rect 3805 250 3859 266
rect 3973 300 4027 316
rect 3973 266 3983 300
rect 4017 266 4027 300
rect 3973 250 4027 266
rect 4141 300 4195 316
rect 4141 266 4151 300
rect 4185 266 4195 300
rect 4141 250 4195 266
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
rect 5149 300 5203 316
rect 5149 266 5159 300
rect 5193 266 5203 300
rect 5149 250 5203 266
rect 5317 300 5371 316
rect 5317 266 5327 300
rect 5361 266 5371 300
rect 5317 250 5371 266
rect 5485 300 5539 316
rect 5485 266 5495 300
rect 5529 266 5539 300
rect 5485 250 5539 266
rect 5653 300 5707 316
rect 5653 266 5663 300
rect 5697 266 5707 300
rect 5653 250 5707 266
rect 121 228 151 250
rect 289 228 319 250
rect 457 228 487 250
rect 1465 228 1495 250
rect 1801 228 1831 250
rect 2305 228 2335 250
rect 2473 228 2503 250
rect 2809 228 2839 250
rect 3145 228 3175 250
rect 3481 228 3511 250
rect 3985 228 4015 250
rect 4153 228 4183 250
rect 4657 228 4687 250
rect 4825 228 4855 250
rect 4993 228 5023 250
rect 5161 228 5191 250
rect 457 118 487 144
rect 121 74 151 100
rect 289 74 319 100
rect 2305 118 2335 144
rect 2473 118 2503 144
rect 2809 118 2839 144
rect 5161 118 5191 144
rect 1465 54 1495 80
rect 1801 54 1831 80
rect 3145 54 3175 80
rect 3481 54 3511 80
rect 3985 54 4015 80
rect 4153 54 4183 80
rect 4657 54 4687 80
rect 4825 54 4855 80
rect 4993 54 5023 80
<< polycont >>
rect 119 266 153 300
rect 287 266 321 300
rect 455 266 489 300
rect 623 266 657 300
rect 791 266 825 300
rect 959 266 993 300
rect 1295 266 1329 300
rect 1463 266 1497 300
rect 1799 266 1833 300
rect 1967 266 2001 300
rect 2135 266 2169 300
rect 2303 266 2337 300
rect 2471 266 2505 300
rect 2807 266 2841 300
rect 3143 266 3177 300
rect 3311 266 3345 300
rect 3479 266 3513 300
rect 3815 266 3849 300
rect 3983 266 4017 300
rect 4151 266 4185 300
rect 4319 266 4353 300
rect 4487 266 4521 300
rect 4655 266 4689 300
rect 4823 266 4857 300
rect 4991 266 5025 300
rect 5159 266 5193 300
rect 5327 266 5361 300
rect 5495 266 5529 300
rect 5663 266 5697 300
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
rect 5633 649 5695 683
rect 5729 649 5791 683
rect 5825 649 5856 683
rect 539 557 573 649
rect 539 489 573 523
rect 539 421 573 455
rect 539 371 573 387
rect 707 557 741 573
rect 707 489 741 523
rect 707 421 741 455
rect 707 374 741 387
rect 875 557 909 649
rect 875 489 909 523
rect 875 421 909 455
rect 875 371 909 387
rect 1043 419 1077 522
rect 1043 374 1077 385
rect 1211 495 1245 649
rect 1211 427 1245 461
rect 1211 377 1245 393
rect 1379 495 1413 522
rect 1379 448 1413 461
rect 1379 340 1413 393
rect 1715 432 1749 522
rect 1715 374 1749 398
rect 1883 495 1917 649
rect 1883 427 1917 461
rect 1883 377 1917 393
rect 2051 495 2085 522
rect 2051 427 2085 461
rect 2051 340 2085 393
rect 2219 495 2253 522
rect 2219 427 2253 461
rect 2219 374 2253 393
rect 2723 419 2757 522
rect 2723 374 2757 385
rect 2891 419 2925 649
rect 2891 369 2925 385
rect 3227 419 3261 488
rect 3227 340 3261 385
rect 3395 419 3429 649
rect 3395 369 3429 385
rect 3731 557 3765 649
rect 3731 489 3765 523
rect 3731 421 3765 455
rect 3731 371 3765 387
rect 3899 557 3933 573
rect 3899 489 3933 523
rect 3899 421 3933 455
rect 3899 374 3933 387
rect 4235 557 4269 573
rect 4235 489 4269 523
rect 4235 421 4269 455
rect 4235 374 4269 387
rect 4403 557 4437 649
rect 4403 489 4437 523
rect 5243 557 5277 649
rect 4403 421 4437 455
rect 4403 371 4437 387
rect 4571 495 4605 522
rect 4571 427 4605 461
rect 4571 374 4605 393
rect 5243 489 5277 523
rect 5243 421 5277 455
rect 5243 371 5277 387
rect 5411 557 5445 573
rect 5411 489 5445 523
rect 5411 421 5445 455
rect 5411 374 5445 387
rect 5579 557 5613 649
rect 5579 489 5613 523
rect 5579 421 5613 455
rect 5579 371 5613 387
rect 5747 419 5781 522
rect 5747 374 5781 385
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
rect 943 266 959 300
rect 993 266 1009 300
rect 1279 266 1295 300
rect 1329 266 1345 300
rect 1447 266 1463 300
rect 1497 266 1513 300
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
rect 2791 266 2807 300
rect 2841 266 2857 300
rect 3127 266 3143 300
rect 3177 266 3193 300
rect 3295 266 3311 300
rect 3345 266 3361 300
rect 3463 266 3479 300
rect 3513 266 3529 300
rect 3799 266 3815 300
rect 3849 266 3865 300
rect 3967 266 3983 300
rect 4017 266 4033 300
rect 4135 266 4151 300
rect 4185 266 4201 300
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
rect 5143 266 5159 300
rect 5193 266 5209 300
rect 5311 266 5327 300
rect 5361 266 5377 300
rect 5479 266 5495 300
rect 5529 266 5545 300
rect 5647 266 5663 300
rect 5697 266 5713 300
rect 35 215 69 231
rect 35 147 69 181
rect 35 17 69 113
rect 203 215 237 231
rect 203 147 237 181
rect 203 97 237 113
rect 371 215 405 231
rect 371 152 405 181
rect 371 97 405 113
rect 539 203 573 219
rect 539 17 573 169
rect 1379 205 1413 226
rect 1379 152 1413 171
rect 1379 87 1413 103
rect 1547 205 1581 221
rect 1547 137 1581 171
rect 1547 17 1581 103
rect 1715 205 1749 226
rect 1715 152 1749 171
rect 1715 87 1749 103
rect 1883 205 1917 221
rect 1883 137 1917 171
rect 1883 17 1917 103
rect 2219 203 2253 219
rect 2219 17 2253 169
rect 2387 203 2421 226
rect 2387 118 2421 169
rect 2555 118 2589 169
rect 2723 203 2757 226
rect 2723 152 2757 169
rect 2891 203 2925 219
rect 2891 17 2925 169
rect 3059 205 3093 226
rect 3059 152 3093 171
rect 3059 87 3093 103
rect 3227 205 3261 226
rect 3227 152 3261 171
rect 3227 87 3261 103
rect 3395 205 3429 226
rect 3395 152 3429 171
rect 3395 87 3429 103
rect 3563 205 3597 226
rect 3563 152 3597 171
rect 3563 87 3597 103
rect 3899 205 3933 226
rect 3899 152 3933 171
rect 3899 87 3933 103
rect 4067 205 4101 221
rect 4067 137 4101 171
rect 4067 17 4101 103
rect 4235 205 4269 226
rect 4235 152 4269 171
rect 4235 87 4269 103
rect 4571 205 4605 226
rect 4571 152 4605 171
rect 4571 87 4605 103
rect 4739 205 4773 221
rect 4739 137 4773 171
rect 4739 17 4773 103
rect 4907 205 4941 226
rect 4907 137 4941 171
rect 4907 87 4941 103
rect 5075 205 5109 226
rect 5075 152 5109 171
rect 5075 87 5109 103
rect 5243 203 5277 219
rect 5243 17 5277 169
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
rect 5633 -17 5695 17
rect 5729 -17 5791 17
rect 5825 -17 5856 17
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
rect 5695 649 5729 683
rect 5791 649 5825 683
rect 707 340 741 374
rect 1379 427 1413 448
rect 1379 414 1413 427
rect 1043 340 1077 374
rect 1715 340 1749 374
rect 2219 340 2253 374
rect 2723 340 2757 374
rect 3227 488 3261 522
rect 3899 340 3933 374
rect 4235 340 4269 374
rect 4571 340 4605 374
rect 5411 340 5445 374
rect 5747 340 5781 374
rect 119 266 153 300
rect 287 266 321 300
rect 455 266 489 300
rect 623 266 657 300
rect 791 266 825 300
rect 959 266 993 300
rect 1295 266 1329 300
rect 1463 266 1497 300
rect 1799 266 1833 300
rect 1967 266 2001 300
rect 2135 266 2169 300
rect 2303 266 2337 300
rect 2471 266 2505 300
rect 2807 266 2841 300
rect 3143 266 3177 300
rect 3311 266 3345 300
rect 3479 266 3513 300
rect 3815 266 3849 300
rect 3983 266 4017 300
rect 4151 266 4185 300
rect 4319 266 4353 300
rect 4487 266 4521 300
rect 4655 266 4689 300
rect 4823 266 4857 300
rect 4991 266 5025 300
rect 5159 266 5193 300
rect 5327 266 5361 300
rect 5495 266 5529 300
rect 5663 266 5697 300
rect 371 147 405 152
rect 371 118 405 147
rect 1379 137 1413 152
rect 1379 118 1413 137
rect 1715 137 1749 152
rect 1715 118 1749 137
rect 2555 203 2589 226
rect 2555 192 2589 203
rect 2723 118 2757 152
rect 3059 137 3093 152
rect 3059 118 3093 137
rect 3227 137 3261 152
rect 3227 118 3261 137
rect 3395 137 3429 152
rect 3395 118 3429 137
rect 3563 137 3597 152
rect 3563 118 3597 137
rect 3899 137 3933 152
rect 3899 118 3933 137
rect 4235 137 4269 152
rect 4235 118 4269 137
rect 4571 137 4605 152
rect 4571 118 4605 137
rect 5075 137 5109 152
rect 5075 118 5109 137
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
rect 5695 -17 5729 17
rect 5791 -17 5825 17
<< metal1 >>
rect 0 683 5856 714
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
rect 5633 649 5695 683
rect 5729 649 5791 683
rect 5825 649 5856 683
rect 0 618 5856 649
rect 614 531 666 537
rect 782 531 834 537
rect 666 491 782 519
rect 614 473 666 479
rect 3218 531 3270 537
rect 834 491 3218 519
rect 782 473 834 479
rect 3554 531 3606 537
rect 3270 491 3554 519
rect 3218 473 3270 479
rect 5318 531 5370 537
rect 3606 491 5318 519
rect 3554 473 3606 479
rect 5486 531 5538 537
rect 5370 491 5486 519
rect 5318 473 5370 479
rect 5486 473 5538 479
rect 446 457 498 463
rect 1370 457 1422 463
rect 498 417 1370 445
rect 446 399 498 405
rect 3806 457 3858 463
rect 1422 417 3806 445
rect 1370 399 1422 405
rect 4310 457 4362 463
rect 3858 417 4310 445
rect 3806 399 3858 405
rect 5654 457 5706 463
rect 4362 417 5654 445
rect 4310 399 4362 405
rect 5654 399 5706 405
rect 698 383 750 389
rect 698 325 750 331
rect 1034 383 1086 389
rect 1034 325 1086 331
rect 1706 383 1758 389
rect 1706 325 1758 331
rect 2210 383 2262 389
rect 2210 325 2262 331
rect 2714 383 2766 389
rect 3134 371 3186 389
rect 3470 371 3522 389
rect 2766 343 3522 371
rect 2714 325 2766 331
rect 110 309 162 315
rect 110 251 162 257
rect 278 300 330 315
rect 278 266 287 300
rect 321 266 330 300
rect 278 223 330 266
rect 446 309 498 315
rect 446 251 498 257
rect 614 309 666 315
rect 614 251 666 257
rect 782 309 834 315
rect 782 251 834 257
rect 950 309 1002 315
rect 950 251 1002 257
rect 1286 309 1338 315
rect 1286 251 1338 257
rect 1454 309 1506 315
rect 1454 251 1506 257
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
rect 2798 300 2850 315
rect 2798 266 2807 300
rect 2841 266 2850 300
rect 2210 235 2262 241
rect 278 195 2210 223
rect 278 177 330 195
rect 2549 226 2595 238
rect 2549 223 2555 226
rect 2262 195 2555 223
rect 2210 177 2262 183
rect 2549 192 2555 195
rect 2589 223 2595 226
rect 2798 223 2850 266
rect 3134 300 3186 343
rect 3134 266 3143 300
rect 3177 266 3186 300
rect 3134 251 3186 266
rect 3302 309 3354 315
rect 3302 251 3354 257
rect 3470 300 3522 343
rect 3890 383 3942 389
rect 4226 383 4278 389
rect 3942 343 4226 371
rect 3890 325 3942 331
rect 4226 325 4278 331
rect 4562 383 4614 389
rect 4562 325 4614 331
rect 5402 383 5454 389
rect 5402 325 5454 331
rect 5738 383 5790 389
rect 5738 325 5790 331
rect 3470 266 3479 300
rect 3513 266 3522 300
rect 3470 251 3522 266
rect 3806 309 3858 315
rect 3806 251 3858 257
rect 3974 309 4026 315
rect 3974 251 4026 257
rect 4142 309 4194 315
rect 4142 251 4194 257
rect 4310 309 4362 315
rect 4310 251 4362 257
rect 4478 309 4530 315
rect 4478 251 4530 257
rect 4646 309 4698 315
rect 4646 251 4698 257
rect 4814 309 4866 315
rect 4814 251 4866 257
rect 4982 300 5034 315
rect 4982 266 4991 300
rect 5025 266 5034 300
rect 4982 223 5034 266
rect 5150 309 5202 315
rect 5150 251 5202 257
rect 5318 309 5370 315
rect 5318 251 5370 257
rect 5486 309 5538 315
rect 5486 251 5538 257
rect 5654 309 5706 315
rect 5654 251 5706 257
rect 2589 195 5034 223
rect 2589 192 2595 195
rect 2549 180 2595 192
rect 2798 177 2850 195
rect 4982 177 5034 195
rect 362 161 414 167
rect 362 103 414 109
rect 1370 161 1422 167
rect 1370 103 1422 109
rect 1706 161 1758 167
rect 1706 103 1758 109
rect 2126 161 2178 167
rect 2462 161 2514 167
rect 2178 121 2462 149
rect 2126 103 2178 109
rect 2462 103 2514 109
rect 2714 161 2766 167
rect 2714 103 2766 109
rect 3050 161 3102 167
rect 3050 103 3102 109
rect 3218 161 3270 167
rect 3218 103 3270 109
rect 3386 161 3438 167
rect 3386 103 3438 109
rect 3554 161 3606 167
rect 3554 103 3606 109
rect 3890 161 3942 167
rect 3890 103 3942 109
rect 4226 161 4278 167
rect 4226 103 4278 109
rect 4562 161 4614 167
rect 4562 103 4614 109
rect 5066 161 5118 167
rect 5066 103 5118 109
rect 0 17 5856 48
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
rect 5633 -17 5695 17
rect 5729 -17 5791 17
rect 5825 -17 5856 17
rect 0 -48 5856 -17
<< via1 >>
rect 614 479 666 531
rect 782 479 834 531
rect 3218 522 3270 531
rect 3218 488 3227 522
rect 3227 488 3261 522
rect 3261 488 3270 522
rect 3218 479 3270 488
rect 3554 479 3606 531
rect 5318 479 5370 531
rect 5486 479 5538 531
rect 446 405 498 457
rect 1370 448 1422 457
rect 1370 414 1379 448
rect 1379 414 1413 448
rect 1413 414 1422 448
rect 1370 405 1422 414
rect 3806 405 3858 457
rect 4310 405 4362 457
rect 5654 405 5706 457
rect 698 374 750 383
rect 698 340 707 374
rect 707 340 741 374
rect 741 340 750 374
rect 698 331 750 340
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
rect 2210 374 2262 383
rect 2210 340 2219 374
rect 2219 340 2253 374
rect 2253 340 2262 374
rect 2210 331 2262 340
rect 2714 374 2766 383
rect 2714 340 2723 374
rect 2723 340 2757 374
rect 2757 340 2766 374
rect 2714 331 2766 340
rect 110 300 162 309
rect 110 266 119 300
rect 119 266 153 300
rect 153 266 162 300
rect 110 257 162 266
rect 446 300 498 309
rect 446 266 455 300
rect 455 266 489 300
rect 489 266 498 300
rect 446 257 498 266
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
rect 2210 183 2262 235
rect 3302 300 3354 309
rect 3302 266 3311 300
rect 3311 266 3345 300
rect 3345 266 3354 300
rect 3302 257 3354 266
rect 3890 374 3942 383
rect 3890 340 3899 374
rect 3899 340 3933 374
rect 3933 340 3942 374
rect 4226 374 4278 383
rect 3890 331 3942 340
rect 4226 340 4235 374
rect 4235 340 4269 374
rect 4269 340 4278 374
rect 4226 331 4278 340
rect 4562 374 4614 383
rect 4562 340 4571 374
rect 4571 340 4605 374
rect 4605 340 4614 374
rect 4562 331 4614 340
rect 5402 374 5454 383
rect 5402 340 5411 374
rect 5411 340 5445 374
rect 5445 340 5454 374
rect 5402 331 5454 340
rect 5738 374 5790 383
rect 5738 340 5747 374
rect 5747 340 5781 374
rect 5781 340 5790 374
rect 5738 331 5790 340
rect 3806 300 3858 309
rect 3806 266 3815 300
rect 3815 266 3849 300
rect 3849 266 3858 300
rect 3806 257 3858 266
rect 3974 300 4026 309
rect 3974 266 3983 300
rect 3983 266 4017 300
rect 4017 266 4026 300
rect 3974 257 4026 266
rect 4142 300 4194 309
rect 4142 266 4151 300
rect 4151 266 4185 300
rect 4185 266 4194 300
rect 4142 257 4194 266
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
rect 5150 300 5202 309
rect 5150 266 5159 300
rect 5159 266 5193 300
rect 5193 266 5202 300
rect 5150 257 5202 266
rect 5318 300 5370 309
rect 5318 266 5327 300
rect 5327 266 5361 300
rect 5361 266 5370 300
rect 5318 257 5370 266
rect 5486 300 5538 309
rect 5486 266 5495 300
rect 5495 266 5529 300
rect 5529 266 5538 300
rect 5486 257 5538 266
rect 5654 300 5706 309
rect 5654 266 5663 300
rect 5663 266 5697 300
rect 5697 266 5706 300
rect 5654 257 5706 266
rect 362 152 414 161
rect 362 118 371 152
rect 371 118 405 152
rect 405 118 414 152
rect 362 109 414 118
rect 1370 152 1422 161
rect 1370 118 1379 152
rect 1379 118 1413 152
rect 1413 118 1422 152
rect 1370 109 1422 118
rect 1706 152 1758 161
rect 1706 118 1715 152
rect 1715 118 1749 152
rect 1749 118 1758 152
rect 1706 109 1758 118
rect 2126 109 2178 161
rect 2462 109 2514 161
rect 2714 152 2766 161
rect 2714 118 2723 152
rect 2723 118 2757 152
rect 2757 118 2766 152
rect 2714 109 2766 118
rect 3050 152 3102 161
rect 3050 118 3059 152
rect 3059 118 3093 152
rect 3093 118 3102 152
rect 3050 109 3102 118
rect 3218 152 3270 161
rect 3218 118 3227 152
rect 3227 118 3261 152
rect 3261 118 3270 152
rect 3218 109 3270 118
rect 3386 152 3438 161
rect 3386 118 3395 152
rect 3395 118 3429 152
rect 3429 118 3438 152
rect 3386 109 3438 118
rect 3554 152 3606 161
rect 3554 118 3563 152
rect 3563 118 3597 152
rect 3597 118 3606 152
rect 3554 109 3606 118
rect 3890 152 3942 161
rect 3890 118 3899 152
rect 3899 118 3933 152
rect 3933 118 3942 152
rect 3890 109 3942 118
rect 4226 152 4278 161
rect 4226 118 4235 152
rect 4235 118 4269 152
rect 4269 118 4278 152
rect 4226 109 4278 118
rect 4562 152 4614 161
rect 4562 118 4571 152
rect 4571 118 4605 152
rect 4605 118 4614 152
rect 4562 109 4614 118
rect 5066 152 5118 161
rect 5066 118 5075 152
rect 5075 118 5109 152
rect 5109 118 5118 152
rect 5066 109 5118 118
<< metal2 >>
rect 1704 595 1760 604
rect 614 531 666 537
rect 446 457 498 463
rect 360 343 416 352
rect 110 309 162 315
rect 360 278 416 287
rect 446 309 498 405
rect 110 100 162 257
rect 362 161 414 278
rect 446 251 498 257
rect 614 309 666 479
rect 782 531 834 537
rect 1704 530 1760 539
rect 2292 595 2348 604
rect 2292 530 2348 539
rect 3048 595 3104 604
rect 3048 530 3104 539
rect 3384 595 3440 604
rect 3218 531 3270 537
rect 698 383 750 389
rect 696 343 698 352
rect 750 343 752 352
rect 696 278 752 287
rect 782 309 834 479
rect 948 469 1004 478
rect 948 404 1004 413
rect 1370 457 1422 463
rect 614 251 666 257
rect 782 251 834 257
rect 950 309 1002 404
rect 1034 383 1086 389
rect 1032 343 1034 352
rect 1086 343 1088 352
rect 1032 278 1088 287
rect 1286 309 1338 315
rect 950 251 1002 257
rect 1286 226 1338 257
rect 1284 217 1340 226
rect 1284 152 1340 161
rect 1370 161 1422 405
rect 1706 383 1758 530
rect 1452 343 1508 352
rect 1452 278 1454 287
rect 1506 278 1508 287
rect 1454 251 1506 257
rect 362 103 414 109
rect 1370 103 1422 109
rect 1706 161 1758 331
rect 2210 383 2262 389
rect 1706 103 1758 109
rect 1790 309 1842 315
rect 1790 100 1842 257
rect 1958 309 2010 315
rect 1958 100 2010 257
rect 2126 309 2178 315
rect 2126 161 2178 257
rect 2210 235 2262 331
rect 2294 309 2346 530
rect 2714 383 2766 389
rect 2294 251 2346 257
rect 2462 309 2514 315
rect 2210 177 2262 183
rect 2126 103 2178 109
rect 2462 161 2514 257
rect 2462 103 2514 109
rect 2714 161 2766 331
rect 2714 103 2766 109
rect 3050 161 3102 530
rect 3050 103 3102 109
rect 3384 530 3440 539
rect 3554 531 3606 537
rect 3218 161 3270 479
rect 3218 103 3270 109
rect 3302 309 3354 315
rect 3302 100 3354 257
rect 3386 161 3438 530
rect 3386 103 3438 109
rect 3554 161 3606 479
rect 5318 531 5370 537
rect 3972 469 4028 478
rect 3806 457 3858 463
rect 3806 309 3858 405
rect 3972 404 4028 413
rect 4140 469 4196 478
rect 4560 469 4616 478
rect 4140 404 4196 413
rect 4310 457 4362 463
rect 3806 251 3858 257
rect 3890 383 3942 389
rect 3554 103 3606 109
rect 3890 161 3942 331
rect 3974 309 4026 404
rect 3974 251 4026 257
rect 4142 309 4194 404
rect 4142 251 4194 257
rect 4226 383 4278 389
rect 3890 103 3942 109
rect 4226 161 4278 331
rect 4310 309 4362 405
rect 4560 404 4616 413
rect 5148 469 5204 478
rect 5148 404 5204 413
rect 4562 383 4614 404
rect 4310 251 4362 257
rect 4478 309 4530 315
rect 4478 226 4530 257
rect 4476 217 4532 226
rect 4476 152 4532 161
rect 4562 161 4614 331
rect 4644 343 4700 352
rect 4644 278 4646 287
rect 4698 278 4700 287
rect 4814 309 4866 315
rect 4646 251 4698 257
rect 4226 103 4278 109
rect 4562 103 4614 109
rect 4814 100 4866 257
rect 5150 309 5202 404
rect 5150 251 5202 257
rect 5318 309 5370 479
rect 5486 531 5538 537
rect 5318 251 5370 257
rect 5402 383 5454 389
rect 5402 226 5454 331
rect 5486 309 5538 479
rect 5486 251 5538 257
rect 5654 457 5706 463
rect 5654 309 5706 405
rect 5654 251 5706 257
rect 5738 383 5790 389
rect 5738 226 5790 331
rect 5064 217 5120 226
rect 5064 152 5066 161
rect 5118 152 5120 161
rect 5400 217 5456 226
rect 5400 152 5456 161
rect 5736 217 5792 226
rect 5736 152 5792 161
rect 5066 103 5118 109
rect 108 91 164 100
rect 108 26 164 35
rect 1788 91 1844 100
rect 1788 26 1844 35
rect 1956 91 2012 100
rect 1956 26 2012 35
rect 3300 91 3356 100
rect 3300 26 3356 35
rect 4812 91 4868 100
rect 4812 26 4868 35
<< via2 >>
rect 1704 539 1760 595
rect 360 287 416 343
rect 2292 539 2348 595
rect 3048 539 3104 595
rect 3384 539 3440 595
rect 696 331 698 343
rect 698 331 750 343
rect 750 331 752 343
rect 696 287 752 331
rect 948 413 1004 469
rect 1032 331 1034 343
rect 1034 331 1086 343
rect 1086 331 1088 343
rect 1032 287 1088 331
rect 1284 161 1340 217
rect 1452 309 1508 343
rect 1452 287 1454 309
rect 1454 287 1506 309
rect 1506 287 1508 309
rect 3972 413 4028 469
rect 4140 413 4196 469
rect 4560 413 4616 469
rect 5148 413 5204 469
rect 4476 161 4532 217
rect 4644 309 4700 343
rect 4644 287 4646 309
rect 4646 287 4698 309
rect 4698 287 4700 309
rect 5064 161 5120 217
rect 5400 161 5456 217
rect 5736 161 5792 217
rect 108 35 164 91
rect 1788 35 1844 91
rect 1956 35 2012 91
rect 3300 35 3356 91
rect 4812 35 4868 91
<< metal3 >>
rect 1699 597 1765 600
rect 2287 597 2353 600
rect 3043 597 3109 600
rect 3379 597 3445 600
rect 1699 595 3445 597
rect 1699 539 1704 595
rect 1760 539 2292 595
rect 2348 539 3048 595
rect 3104 539 3384 595
rect 3440 539 3445 595
rect 1699 537 3445 539
rect 1699 534 1765 537
rect 2287 534 2353 537
rect 3043 534 3109 537
rect 3379 534 3445 537
rect 943 471 1009 474
rect 3967 471 4033 474
rect 4135 471 4201 474
rect 4555 471 4621 474
rect 5143 471 5209 474
rect 943 469 5209 471
rect 943 413 948 469
rect 1004 413 3972 469
rect 4028 413 4140 469
rect 4196 413 4560 469
rect 4616 413 5148 469
rect 5204 413 5209 469
rect 943 411 5209 413
rect 943 408 1009 411
rect 3967 408 4033 411
rect 4135 408 4201 411
rect 4555 408 4621 411
rect 5143 408 5209 411
rect 355 345 421 348
rect 691 345 757 348
rect 1027 345 1093 348
rect 1447 345 1513 348
rect 4639 345 4705 348
rect 355 343 4705 345
rect 355 287 360 343
rect 416 287 696 343
rect 752 287 1032 343
rect 1088 287 1452 343
rect 1508 287 4644 343
rect 4700 287 4705 343
rect 355 285 4705 287
rect 355 282 421 285
rect 691 282 757 285
rect 1027 282 1093 285
rect 1447 282 1513 285
rect 4639 282 4705 285
rect 1279 219 1345 222
rect 4471 219 4537 222
rect 5059 219 5125 222
rect 5395 219 5461 222
rect 5731 219 5797 222
rect 1279 217 5797 219
rect 1279 161 1284 217
rect 1340 161 4476 217
rect 4532 161 5064 217
rect 5120 161 5400 217
rect 5456 161 5736 217
rect 5792 161 5797 217
rect 1279 159 5797 161
rect 1279 156 1345 159
rect 4471 156 4537 159
rect 5059 156 5125 159
rect 5395 156 5461 159
rect 5731 156 5797 159
rect 103 93 169 96
rect 1783 93 1849 96
rect 1951 93 2017 96
rect 3295 93 3361 96
rect 4807 93 4873 96
rect 103 91 4873 93
rect 103 35 108 91
rect 164 35 1788 91
rect 1844 35 1956 91
rect 2012 35 3300 91
rect 3356 35 4812 91
rect 4868 35 4873 91
rect 103 33 4873 35
rect 103 30 169 33
rect 1783 30 1849 33
rect 1951 30 2017 33
rect 3295 30 3361 33
rect 4807 30 4873 33
<< labels >>
rlabel metal1 1833 251 1842 257 0 CLK
port 1 nsew clock input
rlabel metal1 2152 121 2488 149 0 D
port 2 nsew signal input
rlabel metal1 3942 343 4235 371 0 Q
port 3 nsew signal output
rlabel metal1 281 254 327 312 0 X
rlabel metal1 489 254 495 257 0 Y0
rlabel metal1 657 254 663 257 0 Y
rlabel metal1 993 254 999 257 0 Y2
rlabel metal1 1329 254 1335 257 0 Y3
rlabel metal1 1497 254 1503 257 0 Y1
rlabel metal1 2337 254 2343 257 0 CLKB
rlabel metal1 3137 254 3183 312 0 XB
rlabel metal1 0 -48 5856 48 0 VGND
port 4 nsew ground bidirectional
rlabel metal1 0 618 5856 714 0 VPWR
port 5 nsew power bidirectional
rlabel nwell 0 617 5856 666 0 VPB
port 6 nsew power bidirectional
rlabel pwell 0 0 5856 49 0 VNB
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 5856 666
string MASKHINTS_NPC 0 246 5856 320
string MASKHINTS_NSDM 0 54 5856 254
string MASKHINTS_PSDM 0 334 5856 610
string us_drive 1
string us_function cpser
string us_template hs333
<< end >>
