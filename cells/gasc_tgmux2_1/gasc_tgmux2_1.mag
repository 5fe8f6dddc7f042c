magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -38 510 774 1126
<< pwell >>
rect 34 -12 58 12
<< ndiff >>
rect 481 47 625 76
rect 655 47 707 76
rect 481 76 489 110
rect 523 76 625 110
rect 655 76 665 110
rect 699 76 707 110
rect 481 110 625 131
rect 655 110 707 131
rect 29 257 81 297
rect 111 257 169 297
rect 199 257 255 297
rect 29 297 37 331
rect 71 297 81 331
rect 111 297 121 331
rect 155 297 169 331
rect 199 297 213 331
rect 247 297 255 331
rect 389 303 445 320
rect 475 303 625 320
rect 655 303 707 323
rect 389 320 397 354
rect 431 320 445 354
rect 475 320 489 354
rect 523 320 625 354
rect 655 323 665 357
rect 699 323 707 357
rect 29 331 81 387
rect 111 331 169 387
rect 199 331 255 387
rect 389 354 445 387
rect 475 354 625 387
rect 655 357 707 387
<< pdiff >>
rect 29 642 81 690
rect 111 642 169 690
rect 199 642 255 690
rect 389 642 445 678
rect 475 642 625 678
rect 655 642 707 678
rect 389 678 397 712
rect 431 678 445 712
rect 475 678 489 712
rect 523 678 625 712
rect 655 678 665 712
rect 699 678 707 712
rect 29 690 37 724
rect 71 690 81 724
rect 111 690 121 724
rect 155 690 169 724
rect 199 690 213 724
rect 247 690 255 724
rect 389 712 445 746
rect 475 712 625 746
rect 655 712 707 746
rect 29 724 81 758
rect 111 724 169 758
rect 199 724 255 758
rect 389 746 397 780
rect 431 746 445 780
rect 475 746 489 780
rect 523 746 625 780
rect 655 746 665 780
rect 699 746 707 780
rect 29 758 37 792
rect 71 758 81 792
rect 111 758 121 792
rect 155 758 169 792
rect 199 758 213 792
rect 247 758 255 792
rect 389 780 445 810
rect 475 780 625 810
rect 655 780 707 810
rect 29 792 81 826
rect 111 792 169 826
rect 199 792 255 826
rect 29 826 37 860
rect 71 826 81 860
rect 111 826 121 860
rect 155 826 169 860
rect 199 826 213 860
rect 247 826 255 860
rect 29 860 81 902
rect 111 860 169 902
rect 199 860 255 902
rect 389 873 445 902
rect 475 873 623 902
rect 389 902 397 936
rect 431 902 445 936
rect 475 902 489 936
rect 523 902 623 936
rect 389 936 445 970
rect 475 936 623 970
rect 389 970 397 1004
rect 431 970 445 1004
rect 475 970 489 1004
rect 523 970 623 1004
rect 389 1004 445 1041
rect 475 1004 623 1041
<< scnmos >>
rect 625 47 655 131
rect 81 257 111 387
rect 169 257 199 387
rect 445 303 475 387
rect 625 303 655 387
<< scpmos >>
rect 81 642 111 902
rect 169 642 199 902
rect 445 642 475 810
rect 625 642 655 810
rect 445 873 475 1041
<< poly >>
rect 625 21 655 47
rect 625 131 655 205
rect 613 205 667 221
rect 613 221 623 255
rect 657 221 667 255
rect 81 231 111 257
rect 169 231 199 257
rect 613 255 667 271
rect 625 271 655 303
rect 445 277 475 303
rect 81 387 111 545
rect 169 387 199 409
rect 445 387 475 409
rect 625 387 655 413
rect 157 409 211 425
rect 433 409 487 425
rect 157 425 167 459
rect 201 425 211 459
rect 433 425 443 459
rect 477 425 487 459
rect 157 459 211 475
rect 433 459 487 475
rect 169 475 199 642
rect 69 545 123 561
rect 433 545 487 561
rect 613 545 667 561
rect 69 561 79 595
rect 113 561 123 595
rect 433 561 443 595
rect 477 561 487 595
rect 613 561 623 595
rect 657 561 667 595
rect 69 595 123 611
rect 433 595 487 611
rect 613 595 667 611
rect 81 611 111 642
rect 445 611 475 642
rect 625 611 655 642
rect 445 810 475 873
rect 625 810 655 836
rect 81 902 111 928
rect 169 902 199 928
rect 445 1041 475 1067
<< ndiffc >>
rect 489 76 523 110
rect 665 76 699 110
rect 37 297 71 331
rect 121 297 155 331
rect 213 297 247 331
rect 397 320 431 354
rect 489 320 523 354
rect 665 323 699 357
<< pdiffc >>
rect 397 678 431 712
rect 489 678 523 712
rect 665 678 699 712
rect 37 690 71 724
rect 121 690 155 724
rect 213 690 247 724
rect 397 746 431 780
rect 489 746 523 780
rect 665 746 699 780
rect 37 758 71 792
rect 121 758 155 792
rect 213 758 247 792
rect 37 826 71 860
rect 121 826 155 860
rect 213 826 247 860
rect 397 902 431 936
rect 489 902 523 936
rect 397 970 431 1004
rect 489 970 523 1004
<< polycont >>
rect 623 221 657 255
rect 167 425 201 459
rect 443 425 477 459
rect 79 561 113 595
rect 443 561 477 595
rect 623 561 657 595
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 121 17 155 297
rect 673 17 707 60
rect 489 60 523 76
rect 665 60 707 76
rect 699 76 707 110
rect 489 110 523 153
rect 665 110 707 126
rect 623 205 661 221
rect 305 221 623 255
rect 657 221 661 255
rect 305 255 339 561
rect 623 255 661 271
rect 29 281 71 297
rect 213 281 247 289
rect 489 289 569 320
rect 29 297 37 331
rect 665 307 707 323
rect 523 320 569 354
rect 699 323 707 357
rect 29 331 71 347
rect 121 331 155 347
rect 213 331 247 347
rect 29 347 63 425
rect 397 354 431 370
rect 489 354 569 357
rect 489 357 581 370
rect 665 357 707 373
rect 535 370 581 391
rect 673 373 707 425
rect 167 409 201 425
rect 443 409 477 425
rect 155 425 167 459
rect 477 425 489 459
rect 523 425 615 459
rect 167 459 201 475
rect 443 459 477 475
rect 581 459 615 493
rect 581 493 657 545
rect 75 545 113 561
rect 443 545 477 561
rect 581 545 661 561
rect 75 561 79 595
rect 113 561 213 595
rect 305 561 443 595
rect 581 561 623 595
rect 657 561 661 595
rect 75 595 113 611
rect 213 595 247 690
rect 443 595 477 611
rect 623 595 661 611
rect 385 662 431 663
rect 489 662 523 678
rect 665 662 707 678
rect 351 663 431 678
rect 29 674 71 690
rect 121 674 155 690
rect 351 678 397 712
rect 699 678 707 697
rect 29 690 37 697
rect 523 697 581 712
rect 351 712 431 731
rect 489 712 581 731
rect 665 712 673 731
rect 63 724 71 731
rect 121 724 155 758
rect 213 724 247 758
rect 29 731 71 758
rect 397 731 431 746
rect 489 731 523 746
rect 665 731 707 746
rect 699 746 707 780
rect 29 758 37 792
rect 397 780 431 796
rect 489 780 523 796
rect 665 780 707 796
rect 29 792 71 826
rect 121 792 155 826
rect 213 792 247 826
rect 29 826 37 860
rect 29 860 71 876
rect 121 860 155 1071
rect 213 860 247 876
rect 397 867 431 902
rect 489 886 523 902
rect 397 936 431 970
rect 489 936 523 970
rect 397 1004 431 1020
rect 489 1004 523 1071
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 736 1105
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 489 153 523 187
rect 213 289 247 297
rect 213 289 247 323
rect 397 289 431 323
rect 397 289 431 320
rect 581 357 615 391
rect 29 425 63 459
rect 121 425 155 459
rect 489 425 523 459
rect 673 425 707 459
rect 213 561 247 595
rect 351 629 385 663
rect 29 697 37 724
rect 29 697 63 731
rect 581 697 615 731
rect 673 697 707 731
rect 699 697 707 712
rect 673 712 707 731
rect 29 724 63 731
rect 397 833 431 867
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 489 1071 523 1105
rect 581 1071 615 1105
rect 673 1071 707 1105
<< metal1 >>
rect 0 -48 736 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 0 17 736 48
rect 483 141 529 153
rect 483 153 489 187
rect 523 153 529 187
rect 483 187 529 199
rect 492 199 520 413
rect 207 277 253 289
rect 391 277 437 289
rect 207 289 213 323
rect 247 289 253 323
rect 391 289 397 323
rect 431 289 437 323
rect 207 323 253 335
rect 391 323 437 335
rect 216 335 244 549
rect 400 335 428 564
rect 575 345 621 357
rect 575 357 581 391
rect 615 357 621 391
rect 575 391 621 403
rect 584 403 612 685
rect 23 413 69 425
rect 115 413 161 425
rect 483 413 529 425
rect 667 413 713 425
rect 23 425 29 459
rect 63 425 69 459
rect 115 425 121 459
rect 155 425 161 459
rect 483 425 489 459
rect 523 425 529 459
rect 667 425 673 459
rect 707 425 713 459
rect 23 459 69 471
rect 115 459 161 471
rect 483 459 529 471
rect 667 459 713 471
rect 32 471 60 685
rect 124 471 152 972
rect 492 471 520 836
rect 676 471 704 685
rect 207 549 253 561
rect 207 561 213 595
rect 247 561 253 595
rect 363 564 428 617
rect 207 595 253 607
rect 345 617 428 629
rect 345 629 351 663
rect 385 629 428 660
rect 385 660 391 663
rect 345 663 391 675
rect 23 685 69 697
rect 575 685 621 697
rect 667 685 713 697
rect 23 697 29 731
rect 63 697 69 731
rect 575 697 581 731
rect 615 697 621 731
rect 667 697 673 731
rect 707 697 713 731
rect 23 731 69 743
rect 575 731 621 743
rect 667 731 713 743
rect 584 743 612 972
rect 391 821 437 833
rect 391 833 397 867
rect 431 833 437 836
rect 431 836 520 864
rect 431 864 437 867
rect 391 867 437 879
rect 124 972 612 1000
rect 0 1040 736 1071
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 736 1105
rect 0 1105 736 1136
<< labels >>
flabel locali s 397 697 431 731 0 FreeSans 200 0 0 0 A0
port 1 nsew signal input
flabel locali s 673 357 707 391 0 FreeSans 200 0 0 0 A1
port 2 nsew signal input
flabel locali s 305 493 339 527 0 FreeSans 200 0 0 0 S
port 3 nsew signal input
flabel locali s 29 289 63 323 0 FreeSans 200 0 0 0 Y
port 4 nsew signal output
flabel metal1 s 0 -48 736 48 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell s 36 -10 56 10 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 36 1078 56 1098 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 0 1040 736 1136 0 FreeSans 200 0 0 0 VPWR
port 8 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 736 1088
string GENERATOR gasc_gen cells/gasc_tgmux2_1/gasc_tgmux2_1.stick
string LEFclass CORE
string LEFsite gasc_16t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 736 510
string MASKHINTS_PSDM 0 617 736 1088
<< end >>
