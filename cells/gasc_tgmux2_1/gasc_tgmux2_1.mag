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
rect 81 387 111 409
rect 169 387 199 545
rect 445 387 475 409
rect 625 387 655 413
rect 69 409 123 425
rect 433 409 487 425
rect 69 425 79 459
rect 113 425 123 459
rect 433 425 443 459
rect 477 425 487 459
rect 69 459 123 475
rect 433 459 487 475
rect 81 475 111 642
rect 613 477 667 493
rect 613 493 623 527
rect 657 493 667 527
rect 613 527 667 543
rect 625 543 655 642
rect 157 545 211 561
rect 433 545 487 561
rect 157 561 167 595
rect 201 561 211 595
rect 433 561 443 595
rect 477 561 487 595
rect 157 595 211 611
rect 433 595 487 611
rect 169 611 199 642
rect 445 611 475 642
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
rect 79 425 113 459
rect 443 425 477 459
rect 623 493 657 527
rect 167 561 201 595
rect 443 561 477 595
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
rect 305 85 489 110
rect 305 110 523 119
rect 665 110 707 126
rect 305 119 339 425
rect 489 119 523 126
rect 623 205 661 221
rect 569 221 623 255
rect 657 221 661 255
rect 29 255 63 281
rect 397 255 431 320
rect 623 255 661 271
rect 29 281 71 297
rect 213 281 247 297
rect 489 289 569 320
rect 29 297 37 331
rect 665 307 707 323
rect 523 320 569 354
rect 699 323 707 357
rect 29 331 71 347
rect 121 331 155 347
rect 213 331 247 357
rect 397 354 431 370
rect 489 354 569 357
rect 489 357 535 370
rect 661 357 707 391
rect 213 391 247 425
rect 75 409 113 425
rect 443 409 477 425
rect 75 425 79 459
rect 113 425 247 459
rect 305 425 443 459
rect 477 425 661 459
rect 75 459 113 475
rect 443 459 477 475
rect 581 459 661 493
rect 305 493 351 527
rect 581 493 623 527
rect 657 493 661 527
rect 351 527 385 561
rect 581 527 661 543
rect 581 543 657 595
rect 167 545 201 561
rect 443 545 477 561
rect 155 561 167 595
rect 351 561 443 595
rect 167 595 201 611
rect 443 595 477 611
rect 581 595 615 901
rect 397 662 431 678
rect 489 662 523 678
rect 665 662 673 663
rect 29 663 63 674
rect 665 663 707 678
rect 29 674 71 690
rect 121 674 155 690
rect 213 674 247 690
rect 699 678 707 712
rect 29 690 37 724
rect 489 712 523 746
rect 665 712 707 746
rect 29 724 71 758
rect 121 724 155 758
rect 213 731 247 758
rect 397 731 431 746
rect 699 746 707 780
rect 29 758 37 792
rect 397 780 431 796
rect 665 780 707 796
rect 29 792 71 826
rect 121 792 155 826
rect 213 792 247 826
rect 29 826 37 860
rect 29 860 71 876
rect 121 860 155 1071
rect 213 860 247 876
rect 397 886 431 901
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
rect 29 221 63 255
rect 397 221 431 255
rect 535 221 569 255
rect 213 357 247 391
rect 535 357 569 391
rect 627 357 661 391
rect 351 493 385 527
rect 121 561 155 595
rect 29 629 63 663
rect 673 629 707 663
rect 213 697 247 731
rect 397 697 431 731
rect 397 712 431 731
rect 213 724 247 731
rect 489 765 523 799
rect 489 780 523 799
rect 397 901 431 935
rect 397 901 431 902
rect 581 901 615 935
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
rect 308 156 566 184
rect 308 184 336 428
rect 538 184 566 215
rect 17 215 75 221
rect 385 215 443 221
rect 523 215 581 221
rect 17 221 29 255
rect 63 221 75 224
rect 385 221 397 255
rect 431 221 443 224
rect 523 221 535 255
rect 569 221 581 255
rect 63 224 106 255
rect 431 224 474 255
rect 17 255 106 261
rect 385 255 474 261
rect 523 255 581 261
rect 78 261 106 428
rect 446 261 474 691
rect 201 351 259 357
rect 523 351 581 357
rect 615 351 673 357
rect 201 357 213 391
rect 247 357 259 391
rect 523 357 535 391
rect 569 357 581 391
rect 615 357 627 391
rect 661 357 673 391
rect 201 391 259 397
rect 523 391 581 397
rect 615 391 673 397
rect 216 397 244 691
rect 538 397 566 759
rect 630 397 658 623
rect 32 428 106 456
rect 308 428 382 456
rect 32 456 60 623
rect 354 456 382 487
rect 339 487 397 493
rect 339 493 351 527
rect 385 493 397 527
rect 339 527 397 533
rect 109 555 167 561
rect 109 561 121 595
rect 155 561 167 595
rect 109 595 167 601
rect 124 601 152 768
rect 17 623 75 629
rect 630 623 719 629
rect 17 629 29 663
rect 63 629 75 663
rect 630 629 673 660
rect 707 629 719 663
rect 661 660 673 663
rect 17 663 75 669
rect 661 663 719 669
rect 201 691 259 697
rect 385 691 474 697
rect 201 697 213 731
rect 247 697 259 731
rect 385 697 397 731
rect 431 697 474 728
rect 431 728 443 731
rect 201 731 259 737
rect 385 731 443 737
rect 477 759 566 765
rect 477 765 489 768
rect 523 765 566 796
rect 124 768 489 796
rect 477 796 489 799
rect 523 796 535 799
rect 477 799 535 805
rect 385 895 443 901
rect 569 895 627 901
rect 385 901 397 935
rect 431 901 443 904
rect 569 901 581 904
rect 615 901 627 935
rect 431 904 581 932
rect 431 932 443 935
rect 569 932 581 935
rect 385 935 443 941
rect 569 935 627 941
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
flabel locali s 397 289 431 323 0 FreeSans 200 0 0 0 A0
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
