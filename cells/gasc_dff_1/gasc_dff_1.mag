magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -38 510 1326 1126
<< pwell >>
rect 34 -12 58 12
<< ndiff >>
rect 29 303 81 320
rect 111 303 169 320
rect 199 303 255 320
rect 389 303 445 320
rect 475 303 629 320
rect 659 303 721 387
rect 751 303 813 323
rect 843 303 905 320
rect 935 303 997 320
rect 1027 303 1089 387
rect 1119 303 1177 320
rect 1207 303 1259 320
rect 29 320 37 354
rect 71 320 81 354
rect 111 320 121 354
rect 155 320 169 354
rect 199 320 213 354
rect 247 320 255 354
rect 389 320 397 354
rect 431 320 445 354
rect 475 320 489 354
rect 523 320 629 354
rect 843 320 857 354
rect 891 320 905 354
rect 935 320 949 354
rect 983 320 997 354
rect 1119 320 1133 354
rect 1167 320 1177 354
rect 1207 320 1217 354
rect 1251 320 1259 354
rect 751 323 765 357
rect 799 323 813 357
rect 29 354 81 387
rect 111 354 169 387
rect 199 354 255 387
rect 389 354 445 387
rect 475 354 629 387
rect 843 354 905 387
rect 935 354 997 387
rect 1119 354 1177 387
rect 1207 354 1259 387
rect 751 357 813 387
<< pdiff >>
rect 29 642 81 678
rect 111 642 169 678
rect 199 642 255 678
rect 389 642 445 678
rect 475 642 629 678
rect 659 642 721 810
rect 751 642 813 678
rect 843 642 905 678
rect 935 642 997 678
rect 1027 642 1089 810
rect 1119 642 1177 678
rect 1207 642 1259 678
rect 29 678 37 712
rect 71 678 81 712
rect 111 678 121 712
rect 155 678 169 712
rect 199 678 213 712
rect 247 678 255 712
rect 389 678 397 712
rect 431 678 445 712
rect 475 678 489 712
rect 523 678 629 712
rect 751 678 765 712
rect 799 678 813 712
rect 843 678 857 712
rect 891 678 905 712
rect 935 678 949 712
rect 983 678 997 712
rect 1119 678 1133 712
rect 1167 678 1177 712
rect 1207 678 1217 712
rect 1251 678 1259 712
rect 29 712 81 746
rect 111 712 169 746
rect 199 712 255 746
rect 389 712 445 746
rect 475 712 629 746
rect 751 712 813 746
rect 843 712 905 746
rect 935 712 997 746
rect 1119 712 1177 746
rect 1207 712 1259 746
rect 29 746 37 780
rect 71 746 81 780
rect 111 746 121 780
rect 155 746 169 780
rect 199 746 213 780
rect 247 746 255 780
rect 389 746 397 780
rect 431 746 445 780
rect 475 746 489 780
rect 523 746 629 780
rect 751 746 765 780
rect 799 746 813 780
rect 843 746 857 780
rect 891 746 905 780
rect 935 746 949 780
rect 983 746 997 780
rect 1119 746 1133 780
rect 1167 746 1177 780
rect 1207 746 1217 780
rect 1251 746 1259 780
rect 29 780 81 810
rect 111 780 169 810
rect 199 780 255 810
rect 389 780 445 810
rect 475 780 629 810
rect 751 780 813 810
rect 843 780 905 810
rect 935 780 997 810
rect 1119 780 1177 810
rect 1207 780 1259 810
<< scnmos >>
rect 81 303 111 387
rect 169 303 199 387
rect 445 303 475 387
rect 629 303 659 387
rect 721 303 751 387
rect 813 303 843 387
rect 905 303 935 387
rect 997 303 1027 387
rect 1089 303 1119 387
rect 1177 303 1207 387
<< scpmos >>
rect 81 642 111 810
rect 169 642 199 810
rect 445 642 475 810
rect 629 642 659 810
rect 721 642 751 810
rect 813 642 843 810
rect 905 642 935 810
rect 997 642 1027 810
rect 1089 642 1119 810
rect 1177 642 1207 810
<< poly >>
rect 985 137 1039 153
rect 985 153 995 187
rect 1029 153 1039 187
rect 985 187 1039 203
rect 997 203 1027 303
rect 709 205 763 221
rect 709 221 719 255
rect 753 221 763 255
rect 709 255 763 271
rect 721 271 751 303
rect 81 277 111 303
rect 169 277 199 303
rect 445 277 475 303
rect 629 277 659 303
rect 813 277 843 303
rect 905 277 935 303
rect 1089 277 1119 303
rect 1177 277 1207 303
rect 81 387 111 409
rect 169 387 199 545
rect 445 387 475 409
rect 629 387 659 409
rect 721 387 751 642
rect 813 387 843 545
rect 905 387 935 409
rect 997 387 1027 413
rect 1089 387 1119 409
rect 1177 387 1207 545
rect 69 409 123 425
rect 433 409 487 425
rect 617 409 671 425
rect 893 409 947 425
rect 1077 409 1131 425
rect 69 425 79 459
rect 113 425 123 459
rect 433 425 443 459
rect 477 425 487 459
rect 617 425 627 459
rect 661 425 671 459
rect 893 425 903 459
rect 937 425 947 459
rect 1077 425 1087 459
rect 1121 425 1131 459
rect 69 459 123 475
rect 433 459 487 475
rect 617 459 671 475
rect 893 459 947 475
rect 1077 459 1131 475
rect 81 475 111 642
rect 1089 475 1119 642
rect 157 545 211 561
rect 433 545 487 561
rect 617 545 671 561
rect 801 545 855 561
rect 985 545 1039 561
rect 1165 545 1219 561
rect 157 561 167 595
rect 201 561 211 595
rect 433 561 443 595
rect 477 561 487 595
rect 617 561 627 595
rect 661 561 671 595
rect 801 561 811 595
rect 845 561 855 595
rect 985 561 995 595
rect 1029 561 1039 595
rect 1165 561 1175 595
rect 1209 561 1219 595
rect 157 595 211 611
rect 433 595 487 611
rect 617 595 671 611
rect 801 595 855 611
rect 985 595 1039 611
rect 1165 595 1219 611
rect 169 611 199 642
rect 445 611 475 642
rect 629 611 659 642
rect 813 611 843 642
rect 997 611 1027 642
rect 1177 611 1207 642
rect 905 616 935 642
rect 81 810 111 836
rect 169 810 199 836
rect 445 810 475 836
rect 629 810 659 836
rect 721 810 751 836
rect 813 810 843 836
rect 905 810 935 885
rect 997 810 1027 836
rect 1089 810 1119 836
rect 1177 810 1207 836
rect 893 885 947 901
rect 893 901 903 935
rect 937 901 947 935
rect 893 935 947 951
<< ndiffc >>
rect 37 320 71 354
rect 121 320 155 354
rect 213 320 247 354
rect 397 320 431 354
rect 489 320 523 354
rect 857 320 891 354
rect 949 320 983 354
rect 1133 320 1167 354
rect 1217 320 1251 354
rect 765 323 799 357
<< pdiffc >>
rect 37 678 71 712
rect 121 678 155 712
rect 213 678 247 712
rect 397 678 431 712
rect 489 678 523 712
rect 765 678 799 712
rect 857 678 891 712
rect 949 678 983 712
rect 1133 678 1167 712
rect 1217 678 1251 712
rect 37 746 71 780
rect 121 746 155 780
rect 213 746 247 780
rect 397 746 431 780
rect 489 746 523 780
rect 765 746 799 780
rect 857 746 891 780
rect 949 746 983 780
rect 1133 746 1167 780
rect 1217 746 1251 780
<< polycont >>
rect 995 153 1029 187
rect 719 221 753 255
rect 79 425 113 459
rect 443 425 477 459
rect 627 425 661 459
rect 903 425 937 459
rect 1087 425 1121 459
rect 167 561 201 595
rect 443 561 477 595
rect 627 561 661 595
rect 811 561 845 595
rect 995 561 1029 595
rect 1175 561 1209 595
rect 903 901 937 935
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
rect 1167 -17 1225 17
rect 1259 -17 1288 17
rect 121 17 155 320
rect 765 17 799 85
rect 1133 17 1167 320
rect 995 137 1029 153
rect 1029 153 1075 187
rect 995 187 1075 255
rect 719 205 753 221
rect 753 221 891 255
rect 719 255 753 271
rect 857 255 891 289
rect 1041 255 1075 289
rect 351 289 431 320
rect 63 304 71 320
rect 213 304 247 320
rect 1217 304 1259 320
rect 765 307 799 323
rect 351 320 397 354
rect 1251 320 1259 354
rect 29 323 37 354
rect 29 354 71 370
rect 121 354 155 370
rect 213 354 247 425
rect 351 354 431 357
rect 489 354 523 370
rect 857 354 891 370
rect 949 354 983 370
rect 1133 354 1167 370
rect 1217 354 1259 370
rect 385 357 431 370
rect 1225 370 1259 425
rect 75 409 113 425
rect 443 409 477 425
rect 627 409 661 425
rect 903 409 937 425
rect 1087 409 1121 425
rect 75 425 79 459
rect 113 425 213 459
rect 247 425 443 459
rect 535 425 627 459
rect 661 425 903 459
rect 1121 425 1225 459
rect 75 459 113 475
rect 443 459 477 475
rect 535 459 569 561
rect 627 459 661 475
rect 903 459 937 561
rect 1087 459 1121 475
rect 167 493 339 527
rect 167 527 247 561
rect 443 545 477 561
rect 627 545 661 561
rect 811 545 845 561
rect 995 545 1029 561
rect 1175 545 1213 561
rect 201 561 247 579
rect 305 561 443 595
rect 477 561 569 595
rect 753 561 811 595
rect 903 561 995 595
rect 1167 561 1175 595
rect 1209 561 1213 595
rect 29 595 63 662
rect 167 595 201 611
rect 305 595 339 765
rect 443 595 477 611
rect 627 595 661 901
rect 811 595 845 611
rect 995 595 1029 611
rect 1175 595 1213 611
rect 29 662 71 678
rect 121 662 155 678
rect 213 662 247 678
rect 397 662 431 678
rect 489 662 523 678
rect 765 662 799 678
rect 857 662 891 678
rect 949 662 983 678
rect 1133 662 1167 678
rect 1217 662 1259 678
rect 29 678 37 712
rect 1251 678 1259 697
rect 29 712 71 746
rect 121 712 155 746
rect 765 712 799 746
rect 1133 712 1167 746
rect 1217 712 1225 731
rect 213 731 247 746
rect 397 731 431 746
rect 489 731 523 746
rect 857 731 891 746
rect 949 731 983 746
rect 1041 731 1075 901
rect 1217 731 1259 746
rect 29 746 37 765
rect 1251 746 1259 780
rect 63 780 71 796
rect 121 780 155 1071
rect 213 780 247 901
rect 397 780 431 796
rect 489 780 523 796
rect 857 780 891 796
rect 949 780 983 796
rect 1133 780 1167 1071
rect 1217 780 1259 796
rect 903 885 937 901
rect 213 901 903 935
rect 937 901 1075 935
rect 903 935 937 951
rect 765 1003 799 1071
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
rect 1167 1071 1225 1105
rect 1259 1071 1288 1105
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
rect 1225 -17 1259 17
rect 765 85 799 119
rect 29 289 63 320
rect 29 289 63 323
rect 489 289 523 320
rect 489 289 523 323
rect 857 289 891 320
rect 857 289 891 323
rect 949 289 983 323
rect 949 289 983 320
rect 1041 289 1075 323
rect 29 320 37 323
rect 351 357 385 391
rect 765 357 799 391
rect 213 425 247 459
rect 1225 425 1259 459
rect 29 561 63 595
rect 719 561 753 595
rect 1133 561 1167 595
rect 213 697 247 731
rect 397 697 431 731
rect 489 697 523 731
rect 857 697 891 731
rect 949 697 983 731
rect 1041 697 1075 731
rect 1225 697 1259 731
rect 1251 697 1259 712
rect 213 712 247 731
rect 397 712 431 731
rect 489 712 523 731
rect 857 712 891 731
rect 949 712 983 731
rect 1225 712 1259 731
rect 29 765 63 799
rect 29 765 37 780
rect 305 765 339 799
rect 765 765 799 799
rect 29 780 63 799
rect 765 780 799 799
rect 765 969 799 1003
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
rect 1225 1071 1259 1105
<< metal1 >>
rect 0 -48 1288 -17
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
rect 1167 -17 1225 17
rect 1259 -17 1288 17
rect 0 17 1288 48
rect 753 79 811 85
rect 753 85 765 119
rect 799 85 811 119
rect 753 119 811 125
rect 768 125 796 351
rect 17 283 75 289
rect 477 283 535 289
rect 845 283 903 289
rect 937 283 995 289
rect 1029 283 1087 289
rect 17 289 29 323
rect 63 289 75 323
rect 477 289 489 323
rect 523 289 535 323
rect 845 289 857 323
rect 891 289 903 323
rect 937 289 949 323
rect 983 289 995 323
rect 1029 289 1041 323
rect 1075 289 1087 323
rect 17 323 75 329
rect 477 323 535 329
rect 845 323 903 329
rect 937 323 995 329
rect 1029 323 1087 329
rect 32 329 60 555
rect 492 329 520 564
rect 860 329 888 691
rect 952 329 980 691
rect 1044 329 1072 691
rect 339 351 397 357
rect 753 351 811 357
rect 339 357 351 391
rect 385 357 397 360
rect 753 357 765 391
rect 799 357 811 391
rect 385 360 428 391
rect 339 391 428 397
rect 753 391 811 397
rect 400 397 428 691
rect 201 419 259 425
rect 1213 419 1271 425
rect 201 425 213 459
rect 247 425 259 459
rect 1213 425 1225 459
rect 1259 425 1271 459
rect 201 459 259 465
rect 1213 459 1271 465
rect 216 465 244 691
rect 1228 465 1256 691
rect 17 555 75 561
rect 707 555 765 561
rect 1121 555 1179 561
rect 17 561 29 595
rect 63 561 75 595
rect 707 561 719 564
rect 753 561 765 595
rect 1121 561 1133 595
rect 1167 561 1179 595
rect 492 564 719 592
rect 492 592 520 691
rect 707 592 719 595
rect 17 595 75 601
rect 707 595 765 601
rect 1121 595 1179 601
rect 1136 601 1164 768
rect 201 691 259 697
rect 385 691 443 697
rect 477 691 535 697
rect 845 691 903 697
rect 937 691 995 697
rect 1029 691 1087 697
rect 1213 691 1271 697
rect 201 697 213 731
rect 247 697 259 731
rect 385 697 397 731
rect 431 697 443 731
rect 477 697 489 731
rect 523 697 535 731
rect 845 697 857 731
rect 891 697 903 731
rect 937 697 949 731
rect 983 697 995 731
rect 1029 697 1041 731
rect 1075 697 1087 731
rect 1213 697 1225 731
rect 1259 697 1271 731
rect 201 731 259 737
rect 385 731 443 737
rect 477 731 535 737
rect 845 731 903 737
rect 937 731 995 737
rect 1029 731 1087 737
rect 1213 731 1271 737
rect 952 737 980 768
rect 17 759 75 765
rect 293 759 351 765
rect 753 759 811 765
rect 17 765 29 799
rect 63 765 75 768
rect 293 765 305 768
rect 339 765 351 799
rect 753 765 765 799
rect 799 765 811 799
rect 63 768 305 796
rect 952 768 1164 796
rect 63 796 75 799
rect 293 796 305 799
rect 17 799 75 805
rect 293 799 351 805
rect 753 799 811 805
rect 768 805 796 963
rect 753 963 811 969
rect 753 969 765 1003
rect 799 969 811 1003
rect 753 1003 811 1009
rect 0 1040 1288 1071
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
rect 1167 1071 1225 1105
rect 1259 1071 1288 1105
rect 0 1105 1288 1136
<< labels >>
flabel locali s 305 493 339 527 0 FreeSans 200 0 0 0 CLK
port 1 nsew signal input
flabel locali s 397 289 431 323 0 FreeSans 200 0 0 0 D
port 2 nsew signal input
flabel locali s 1225 357 1259 391 0 FreeSans 200 0 0 0 Q
port 3 nsew signal output
flabel metal1 s 0 -48 1288 48 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 36 -10 56 10 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 36 1078 56 1098 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 0 1040 1288 1136 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1288 1088
string GENERATOR gasc_gen cells/gasc_dff_1/gasc_dff_1.stick
string LEFclass CORE
string LEFsite gasc_16t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 1288 510
string MASKHINTS_PSDM 0 617 1288 879 0 1012 1288 1088 0 879 880 1012 960 879 1288 1012
<< end >>
