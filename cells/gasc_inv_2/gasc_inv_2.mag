magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -38 510 314 1126
<< pwell >>
rect 34 -12 58 12
<< ndiff >>
rect 29 257 81 297
rect 111 257 165 297
rect 195 257 247 297
rect 29 297 37 331
rect 71 297 81 331
rect 111 297 121 331
rect 155 297 165 331
rect 195 297 205 331
rect 239 297 247 331
rect 29 331 81 387
rect 111 331 165 387
rect 195 331 247 387
<< pdiff >>
rect 29 642 81 688
rect 111 642 165 688
rect 195 642 247 688
rect 29 688 37 722
rect 71 688 81 722
rect 111 688 121 722
rect 155 688 165 722
rect 195 688 205 722
rect 239 688 247 722
rect 29 722 81 756
rect 111 722 165 756
rect 195 722 247 756
rect 29 756 37 790
rect 71 756 81 790
rect 111 756 121 790
rect 155 756 165 790
rect 195 756 205 790
rect 239 756 247 790
rect 29 790 81 824
rect 111 790 165 824
rect 195 790 247 824
rect 29 824 37 858
rect 71 824 81 858
rect 111 824 121 858
rect 155 824 165 858
rect 195 824 205 858
rect 239 824 247 858
rect 29 858 81 892
rect 111 858 165 892
rect 195 858 247 892
rect 29 892 37 926
rect 71 892 81 926
rect 111 892 121 926
rect 155 892 165 926
rect 195 892 205 926
rect 239 892 247 926
rect 29 926 81 960
rect 111 926 165 960
rect 195 926 247 960
rect 29 960 37 994
rect 71 960 81 994
rect 111 960 121 994
rect 155 960 165 994
rect 195 960 205 994
rect 239 960 247 994
rect 29 994 81 1040
rect 111 994 165 1040
rect 195 994 247 1040
<< scnmos >>
rect 81 257 111 387
rect 165 257 195 387
<< scpmos >>
rect 81 642 111 1040
rect 165 642 195 1040
<< poly >>
rect 81 231 111 257
rect 165 231 195 257
rect 81 387 111 409
rect 165 387 195 409
rect 69 409 207 425
rect 69 425 79 459
rect 113 425 207 459
rect 69 459 207 475
rect 81 475 111 642
rect 165 475 195 642
rect 81 1040 111 1066
rect 165 1040 195 1066
<< ndiffc >>
rect 37 297 71 331
rect 121 297 155 331
rect 205 297 239 331
<< pdiffc >>
rect 37 688 71 722
rect 121 688 155 722
rect 205 688 239 722
rect 37 756 71 790
rect 121 756 155 790
rect 205 756 239 790
rect 37 824 71 858
rect 121 824 155 858
rect 205 824 239 858
rect 37 892 71 926
rect 121 892 155 926
rect 205 892 239 926
rect 37 960 71 994
rect 121 960 155 994
rect 205 960 239 994
<< polycont >>
rect 79 425 113 459
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 29 17 63 281
rect 213 17 247 281
rect 121 255 155 297
rect 29 281 71 297
rect 205 281 247 297
rect 29 297 37 331
rect 239 297 247 331
rect 29 331 71 347
rect 121 331 155 347
rect 205 331 247 347
rect 75 409 113 425
rect 75 425 79 459
rect 113 441 155 459
rect 75 459 155 493
rect 75 493 247 527
rect 109 561 155 595
rect 121 595 155 688
rect 29 672 71 688
rect 205 672 247 688
rect 29 688 37 722
rect 239 688 247 722
rect 29 722 71 756
rect 121 722 155 756
rect 205 722 247 756
rect 29 756 37 790
rect 239 756 247 790
rect 29 790 71 824
rect 121 790 155 824
rect 205 790 247 824
rect 29 824 37 858
rect 239 824 247 858
rect 29 858 71 892
rect 121 858 155 892
rect 205 858 247 892
rect 29 892 37 926
rect 239 892 247 926
rect 29 926 71 960
rect 121 926 155 960
rect 205 926 247 960
rect 29 960 37 994
rect 239 960 247 994
rect 29 994 71 1010
rect 121 994 155 1010
rect 205 994 247 1010
rect 29 1010 63 1071
rect 213 1010 247 1071
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 276 1105
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 121 221 155 255
rect 75 561 109 595
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
<< metal1 >>
rect 0 -48 276 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 17 276 48
rect 109 215 167 221
rect 109 221 121 224
rect 155 221 167 255
rect 78 224 121 255
rect 78 255 167 261
rect 78 261 106 555
rect 63 555 121 561
rect 63 561 75 595
rect 109 561 121 595
rect 63 595 121 601
rect 0 1040 276 1071
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 276 1105
rect 0 1105 276 1136
<< labels >>
flabel locali s 213 493 247 527 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 121 289 155 323 0 FreeSans 200 0 0 0 Y
port 2 nsew signal output
flabel metal1 s 0 -48 276 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 36 -10 56 10 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 36 1078 56 1098 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 1040 276 1136 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 276 1088
string GENERATOR gasc_gen cells/gasc_inv_2/gasc_inv_2.stick
string LEFclass CORE
string LEFsite gasc_16t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 276 510
string MASKHINTS_PSDM 0 617 276 1088
<< end >>
