magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -38 510 1234 1126
<< pwell >>
rect 34 -12 58 12
<< ndiff >>
rect 29 303 81 320
rect 111 303 169 320
rect 199 303 255 320
rect 389 303 445 320
rect 475 303 537 320
rect 567 303 629 387
rect 659 303 721 320
rect 751 303 813 320
rect 843 303 905 320
rect 935 303 997 387
rect 1027 303 1085 320
rect 1115 303 1167 320
rect 29 320 37 354
rect 71 320 81 354
rect 111 320 121 354
rect 155 320 169 354
rect 199 320 213 354
rect 247 320 255 354
rect 389 320 397 354
rect 431 320 445 354
rect 475 320 489 354
rect 523 320 537 354
rect 659 320 673 354
rect 707 320 721 354
rect 751 320 765 354
rect 799 320 813 354
rect 843 320 857 354
rect 891 320 905 354
rect 1027 320 1041 354
rect 1075 320 1085 354
rect 1115 320 1125 354
rect 1159 320 1167 354
rect 29 354 81 387
rect 111 354 169 387
rect 199 354 255 387
rect 389 354 445 387
rect 475 354 537 387
rect 659 354 721 387
rect 751 354 813 387
rect 843 354 905 387
rect 1027 354 1085 387
rect 1115 354 1167 387
<< pdiff >>
rect 29 642 81 678
rect 111 642 169 678
rect 199 642 255 678
rect 389 642 445 678
rect 475 642 537 678
rect 567 642 629 810
rect 659 642 721 678
rect 751 642 813 678
rect 843 642 905 678
rect 935 642 997 810
rect 1027 642 1085 678
rect 1115 642 1167 678
rect 29 678 37 712
rect 71 678 81 712
rect 111 678 121 712
rect 155 678 169 712
rect 199 678 213 712
rect 247 678 255 712
rect 389 678 397 712
rect 431 678 445 712
rect 475 678 489 712
rect 523 678 537 712
rect 659 678 673 712
rect 707 678 721 712
rect 751 678 765 712
rect 799 678 813 712
rect 843 678 857 712
rect 891 678 905 712
rect 1027 678 1041 712
rect 1075 678 1085 712
rect 1115 678 1125 712
rect 1159 678 1167 712
rect 29 712 81 746
rect 111 712 169 746
rect 199 712 255 746
rect 389 712 445 746
rect 475 712 537 746
rect 659 712 721 746
rect 751 712 813 746
rect 843 712 905 746
rect 1027 712 1085 746
rect 1115 712 1167 746
rect 29 746 37 780
rect 71 746 81 780
rect 111 746 121 780
rect 155 746 169 780
rect 199 746 213 780
rect 247 746 255 780
rect 389 746 397 780
rect 431 746 445 780
rect 475 746 489 780
rect 523 746 537 780
rect 659 746 673 780
rect 707 746 721 780
rect 751 746 765 780
rect 799 746 813 780
rect 843 746 857 780
rect 891 746 905 780
rect 1027 746 1041 780
rect 1075 746 1085 780
rect 1115 746 1125 780
rect 1159 746 1167 780
rect 29 780 81 810
rect 111 780 169 810
rect 199 780 255 810
rect 389 780 445 810
rect 475 780 537 810
rect 659 780 721 810
rect 751 780 813 810
rect 843 780 905 810
rect 1027 780 1085 810
rect 1115 780 1167 810
<< scnmos >>
rect 81 303 111 387
rect 169 303 199 387
rect 445 303 475 387
rect 537 303 567 387
rect 629 303 659 387
rect 721 303 751 387
rect 813 303 843 387
rect 905 303 935 387
rect 997 303 1027 387
rect 1085 303 1115 387
<< scpmos >>
rect 81 642 111 810
rect 169 642 199 810
rect 445 642 475 810
rect 537 642 567 810
rect 629 642 659 810
rect 721 642 751 810
rect 813 642 843 810
rect 905 642 935 810
rect 997 642 1027 810
rect 1085 642 1115 810
<< poly >>
rect 709 137 763 153
rect 1073 137 1127 153
rect 709 153 719 187
rect 753 153 763 187
rect 1073 153 1083 187
rect 1117 153 1127 187
rect 709 187 763 203
rect 1073 187 1127 203
rect 721 203 751 303
rect 1085 203 1115 303
rect 81 277 111 303
rect 169 277 199 303
rect 445 277 475 303
rect 537 277 567 303
rect 629 277 659 303
rect 813 277 843 303
rect 905 277 935 303
rect 997 277 1027 303
rect 81 387 111 409
rect 169 387 199 545
rect 445 387 475 409
rect 537 387 567 545
rect 629 387 659 409
rect 721 387 751 413
rect 813 387 843 409
rect 905 387 935 545
rect 997 387 1027 409
rect 1085 387 1115 413
rect 69 409 123 425
rect 433 409 487 425
rect 617 409 671 425
rect 801 409 855 425
rect 985 409 1039 425
rect 69 425 79 459
rect 113 425 123 459
rect 433 425 443 459
rect 477 425 487 459
rect 617 425 627 459
rect 661 425 671 459
rect 801 425 811 459
rect 845 425 855 459
rect 985 425 995 459
rect 1029 425 1039 459
rect 69 459 123 475
rect 433 459 487 475
rect 617 459 671 475
rect 801 459 855 475
rect 985 459 1039 475
rect 81 475 111 642
rect 445 475 475 642
rect 813 475 843 642
rect 157 545 211 561
rect 525 545 579 561
rect 709 545 763 561
rect 893 545 947 561
rect 1073 545 1127 561
rect 157 561 167 595
rect 201 561 211 595
rect 525 561 535 595
rect 569 561 579 595
rect 709 561 719 595
rect 753 561 763 595
rect 893 561 903 595
rect 937 561 947 595
rect 1073 561 1083 595
rect 1117 561 1127 595
rect 157 595 211 611
rect 525 595 579 611
rect 709 595 763 611
rect 893 595 947 611
rect 1073 595 1127 611
rect 169 611 199 642
rect 537 611 567 642
rect 721 611 751 642
rect 905 611 935 642
rect 1085 611 1115 642
rect 629 616 659 642
rect 997 616 1027 642
rect 81 810 111 836
rect 169 810 199 836
rect 445 810 475 836
rect 537 810 567 836
rect 629 810 659 885
rect 721 810 751 836
rect 813 810 843 836
rect 905 810 935 836
rect 997 810 1027 885
rect 1085 810 1115 836
rect 617 885 671 901
rect 985 885 1039 901
rect 617 901 627 935
rect 661 901 671 935
rect 985 901 995 935
rect 1029 901 1039 935
rect 617 935 671 951
rect 985 935 1039 951
<< ndiffc >>
rect 37 320 71 354
rect 121 320 155 354
rect 213 320 247 354
rect 397 320 431 354
rect 489 320 523 354
rect 673 320 707 354
rect 765 320 799 354
rect 857 320 891 354
rect 1041 320 1075 354
rect 1125 320 1159 354
<< pdiffc >>
rect 37 678 71 712
rect 121 678 155 712
rect 213 678 247 712
rect 397 678 431 712
rect 489 678 523 712
rect 673 678 707 712
rect 765 678 799 712
rect 857 678 891 712
rect 1041 678 1075 712
rect 1125 678 1159 712
rect 37 746 71 780
rect 121 746 155 780
rect 213 746 247 780
rect 397 746 431 780
rect 489 746 523 780
rect 673 746 707 780
rect 765 746 799 780
rect 857 746 891 780
rect 1041 746 1075 780
rect 1125 746 1159 780
<< polycont >>
rect 719 153 753 187
rect 1083 153 1117 187
rect 79 425 113 459
rect 443 425 477 459
rect 627 425 661 459
rect 811 425 845 459
rect 995 425 1029 459
rect 167 561 201 595
rect 535 561 569 595
rect 719 561 753 595
rect 903 561 937 595
rect 1083 561 1117 595
rect 627 901 661 935
rect 995 901 1029 935
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1196 17
rect 121 17 155 320
rect 351 17 385 221
rect 811 17 845 221
rect 937 85 1121 119
rect 259 119 293 289
rect 1041 119 1121 153
rect 719 137 753 153
rect 661 153 719 187
rect 1041 153 1083 171
rect 1117 153 1121 187
rect 719 187 753 203
rect 1083 187 1121 203
rect 351 221 523 255
rect 811 221 891 255
rect 489 255 523 320
rect 857 255 891 320
rect 213 289 293 320
rect 983 289 1075 320
rect 63 304 71 320
rect 1125 304 1167 320
rect 247 320 293 323
rect 983 320 1041 323
rect 1159 320 1167 354
rect 29 323 37 354
rect 29 354 71 370
rect 121 354 155 370
rect 213 354 247 425
rect 397 354 431 370
rect 489 354 523 370
rect 673 354 707 370
rect 765 354 799 370
rect 857 354 891 370
rect 1041 354 1075 370
rect 1125 354 1167 370
rect 1133 370 1167 425
rect 75 409 113 425
rect 443 409 477 425
rect 627 409 661 425
rect 811 409 845 425
rect 995 409 1029 425
rect 75 425 79 459
rect 113 425 213 459
rect 477 425 489 459
rect 661 425 753 459
rect 845 425 857 459
rect 1029 425 1041 459
rect 75 459 113 475
rect 443 459 477 475
rect 627 459 661 475
rect 719 459 753 561
rect 811 459 845 475
rect 995 459 1075 493
rect 167 493 339 527
rect 995 493 1117 527
rect 167 527 247 561
rect 1041 527 1117 545
rect 535 545 569 561
rect 903 545 937 561
rect 1041 545 1121 561
rect 201 561 247 579
rect 431 561 535 595
rect 707 561 719 595
rect 845 561 903 595
rect 1041 561 1083 595
rect 1117 561 1121 595
rect 29 595 63 662
rect 167 595 201 611
rect 397 595 431 678
rect 535 595 569 611
rect 719 595 753 611
rect 903 595 937 611
rect 1083 595 1121 611
rect 29 662 71 678
rect 121 662 155 678
rect 213 662 247 678
rect 489 662 523 678
rect 673 662 707 678
rect 765 662 799 678
rect 857 662 891 678
rect 1041 662 1075 678
rect 1125 662 1167 678
rect 29 678 37 712
rect 1159 678 1167 697
rect 615 697 673 712
rect 983 697 1041 712
rect 29 712 71 746
rect 121 712 155 746
rect 397 712 431 746
rect 489 712 523 746
rect 615 712 707 731
rect 857 712 891 746
rect 983 712 1075 731
rect 1125 712 1133 731
rect 213 731 247 746
rect 673 731 707 746
rect 765 731 799 746
rect 1041 731 1075 746
rect 1125 731 1167 746
rect 29 746 37 780
rect 1159 746 1167 780
rect 29 780 71 796
rect 213 780 247 796
rect 397 780 431 796
rect 673 780 707 796
rect 765 780 799 796
rect 857 780 891 1071
rect 1041 780 1075 796
rect 1125 780 1167 796
rect 765 867 799 901
rect 627 885 661 901
rect 995 885 1029 901
rect 247 901 535 935
rect 661 901 799 935
rect 983 901 995 935
rect 627 935 661 951
rect 995 935 1029 951
rect 121 1003 155 1071
rect 443 1003 477 1071
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 765 1105
rect 799 1071 857 1105
rect 891 1071 949 1105
rect 983 1071 1041 1105
rect 1075 1071 1133 1105
rect 1167 1071 1196 1105
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 259 85 293 119
rect 903 85 937 119
rect 627 153 661 187
rect 719 153 753 187
rect 29 289 63 320
rect 29 289 63 323
rect 397 289 431 320
rect 397 289 431 323
rect 673 289 707 323
rect 673 289 707 320
rect 765 289 799 320
rect 765 289 799 323
rect 949 289 983 323
rect 29 320 37 323
rect 213 425 247 459
rect 489 425 523 459
rect 857 425 891 459
rect 1041 425 1075 459
rect 1133 425 1167 459
rect 29 561 63 595
rect 397 561 431 595
rect 673 561 707 595
rect 811 561 845 595
rect 213 697 247 731
rect 581 697 615 731
rect 765 697 799 731
rect 949 697 983 731
rect 1133 697 1167 731
rect 1159 697 1167 712
rect 213 712 247 731
rect 765 712 799 731
rect 1133 712 1167 731
rect 121 765 155 799
rect 489 765 523 799
rect 121 780 155 799
rect 489 780 523 799
rect 765 833 799 867
rect 213 901 247 935
rect 535 901 569 935
rect 949 901 983 935
rect 121 969 155 1003
rect 443 969 477 1003
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 489 1071 523 1105
rect 581 1071 615 1105
rect 673 1071 707 1105
rect 765 1071 799 1105
rect 857 1071 891 1105
rect 949 1071 983 1105
rect 1041 1071 1075 1105
rect 1133 1071 1167 1105
<< metal1 >>
rect 0 -48 1196 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1196 17
rect 0 17 1196 48
rect 247 79 305 85
rect 891 79 949 85
rect 247 85 259 119
rect 293 85 305 88
rect 891 85 903 88
rect 937 85 949 119
rect 293 88 903 116
rect 293 116 305 119
rect 891 116 903 119
rect 247 119 305 125
rect 891 119 949 125
rect 615 147 673 153
rect 707 147 765 153
rect 615 153 627 156
rect 661 153 673 187
rect 707 153 719 187
rect 753 153 765 156
rect 32 156 627 184
rect 753 156 1072 184
rect 32 184 60 283
rect 615 184 627 187
rect 753 184 765 187
rect 1044 184 1072 419
rect 615 187 673 193
rect 707 187 765 193
rect 17 283 75 289
rect 385 283 443 289
rect 661 283 719 289
rect 753 283 811 289
rect 937 283 995 289
rect 17 289 29 323
rect 63 289 75 323
rect 385 289 397 323
rect 431 289 443 323
rect 661 289 673 323
rect 707 289 719 323
rect 753 289 765 323
rect 799 289 811 323
rect 937 289 949 292
rect 983 289 995 323
rect 860 292 949 320
rect 860 320 888 419
rect 937 320 949 323
rect 17 323 75 329
rect 385 323 443 329
rect 661 323 719 329
rect 753 323 811 329
rect 937 323 995 329
rect 32 329 60 555
rect 400 329 428 555
rect 676 329 704 428
rect 768 329 796 555
rect 201 419 259 425
rect 477 419 535 425
rect 845 419 903 425
rect 1029 419 1087 425
rect 1121 419 1179 425
rect 201 425 213 459
rect 247 425 259 459
rect 477 425 489 459
rect 523 425 535 428
rect 845 425 857 459
rect 891 425 903 459
rect 1029 425 1041 459
rect 1075 425 1087 459
rect 1121 425 1133 459
rect 1167 425 1179 459
rect 523 428 704 456
rect 523 456 535 459
rect 584 456 612 691
rect 201 459 259 465
rect 477 459 535 465
rect 845 459 903 465
rect 1029 459 1087 465
rect 1121 459 1179 465
rect 216 465 244 691
rect 860 465 888 496
rect 1044 465 1072 836
rect 1136 465 1164 691
rect 860 496 934 524
rect 906 524 934 691
rect 17 555 75 561
rect 385 555 443 561
rect 661 555 719 561
rect 768 555 857 561
rect 17 561 29 595
rect 63 561 75 595
rect 385 561 397 595
rect 431 561 443 595
rect 661 561 673 595
rect 707 561 719 595
rect 768 561 811 595
rect 845 561 857 595
rect 17 595 75 601
rect 385 595 443 601
rect 661 595 719 601
rect 768 595 857 601
rect 676 601 704 904
rect 768 601 796 691
rect 201 691 259 697
rect 569 691 627 697
rect 753 691 811 697
rect 906 691 995 697
rect 1121 691 1179 697
rect 201 697 213 731
rect 247 697 259 731
rect 569 697 581 731
rect 615 697 627 731
rect 753 697 765 731
rect 799 697 811 731
rect 906 697 949 700
rect 983 697 995 731
rect 1121 697 1133 731
rect 1167 697 1179 731
rect 860 700 949 728
rect 937 728 949 731
rect 201 731 259 737
rect 569 731 627 737
rect 753 731 811 737
rect 937 731 995 737
rect 1121 731 1179 737
rect 216 737 244 895
rect 109 759 167 765
rect 477 759 535 765
rect 109 765 121 799
rect 155 765 167 799
rect 477 765 489 768
rect 523 765 535 799
rect 446 768 489 799
rect 109 799 167 805
rect 446 799 535 805
rect 124 805 152 963
rect 446 805 474 963
rect 753 827 811 833
rect 753 833 765 867
rect 799 833 811 836
rect 799 836 1072 864
rect 799 864 811 867
rect 753 867 811 873
rect 201 895 259 901
rect 523 895 581 901
rect 937 895 995 901
rect 201 901 213 935
rect 247 901 259 935
rect 523 901 535 935
rect 569 901 581 904
rect 937 901 949 904
rect 983 901 995 935
rect 569 904 949 932
rect 569 932 581 935
rect 937 932 949 935
rect 201 935 259 941
rect 523 935 581 941
rect 937 935 995 941
rect 109 963 167 969
rect 431 963 489 969
rect 109 969 121 1003
rect 155 969 167 1003
rect 431 969 443 1003
rect 477 969 489 1003
rect 109 1003 167 1009
rect 431 1003 489 1009
rect 0 1040 1196 1071
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 765 1105
rect 799 1071 857 1105
rect 891 1071 949 1105
rect 983 1071 1041 1105
rect 1075 1071 1133 1105
rect 1167 1071 1196 1105
rect 0 1105 1196 1136
<< labels >>
flabel locali s 305 493 339 527 0 FreeSans 200 0 0 0 CLK
port 1 nsew signal input
flabel locali s 1133 357 1167 391 0 FreeSans 200 0 0 0 D
port 2 nsew signal input
flabel locali s 397 629 431 663 0 FreeSans 200 0 0 0 Q
port 3 nsew signal output
flabel metal1 s 0 -48 1196 48 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 36 -10 56 10 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 36 1078 56 1098 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 0 1040 1196 1136 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1196 1088
string GENERATOR gasc_gen cells/gasc_dff_1/gasc_dff_1.stick
string LEFclass CORE
string LEFsite gasc_16t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 1196 510
string MASKHINTS_PSDM 0 617 1196 879 0 1012 1196 1088 0 879 604 1012 684 879 972 1012 1052 879 1196 1012
<< end >>
