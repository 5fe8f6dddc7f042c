magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -38 510 1418 1126
<< pwell >>
rect 34 -12 58 12
<< ndiff >>
rect 29 303 81 320
rect 111 303 169 320
rect 199 303 261 320
rect 291 303 353 320
rect 383 303 439 320
rect 573 303 629 320
rect 659 303 721 320
rect 751 303 813 387
rect 843 303 905 320
rect 935 303 997 320
rect 1027 303 1089 320
rect 1119 303 1181 387
rect 1211 303 1269 320
rect 1299 303 1351 320
rect 29 320 37 354
rect 71 320 81 354
rect 111 320 121 354
rect 155 320 169 354
rect 199 320 213 354
rect 247 320 261 354
rect 291 320 305 354
rect 339 320 353 354
rect 383 320 397 354
rect 431 320 439 354
rect 573 320 581 354
rect 615 320 629 354
rect 659 320 673 354
rect 707 320 721 354
rect 843 320 857 354
rect 891 320 905 354
rect 935 320 949 354
rect 983 320 997 354
rect 1027 320 1041 354
rect 1075 320 1089 354
rect 1211 320 1225 354
rect 1259 320 1269 354
rect 1299 320 1309 354
rect 1343 320 1351 354
rect 29 354 81 387
rect 111 354 169 387
rect 199 354 261 387
rect 291 354 353 387
rect 383 354 439 387
rect 573 354 629 387
rect 659 354 721 387
rect 843 354 905 387
rect 935 354 997 387
rect 1027 354 1089 387
rect 1211 354 1269 387
rect 1299 354 1351 387
<< pdiff >>
rect 29 642 81 678
rect 111 642 169 678
rect 199 642 261 678
rect 291 642 353 678
rect 383 642 439 678
rect 573 642 629 678
rect 659 642 721 678
rect 751 642 813 810
rect 843 642 905 678
rect 935 642 997 678
rect 1027 642 1089 678
rect 1119 642 1181 810
rect 1211 642 1269 678
rect 1299 642 1351 678
rect 29 678 37 712
rect 71 678 81 712
rect 111 678 121 712
rect 155 678 169 712
rect 199 678 213 712
rect 247 678 261 712
rect 291 678 305 712
rect 339 678 353 712
rect 383 678 397 712
rect 431 678 439 712
rect 573 678 581 712
rect 615 678 629 712
rect 659 678 673 712
rect 707 678 721 712
rect 843 678 857 712
rect 891 678 905 712
rect 935 678 949 712
rect 983 678 997 712
rect 1027 678 1041 712
rect 1075 678 1089 712
rect 1211 678 1225 712
rect 1259 678 1269 712
rect 1299 678 1309 712
rect 1343 678 1351 712
rect 29 712 81 746
rect 111 712 169 746
rect 199 712 261 746
rect 291 712 353 746
rect 383 712 439 746
rect 573 712 629 746
rect 659 712 721 746
rect 843 712 905 746
rect 935 712 997 746
rect 1027 712 1089 746
rect 1211 712 1269 746
rect 1299 712 1351 746
rect 29 746 37 780
rect 71 746 81 780
rect 111 746 121 780
rect 155 746 169 780
rect 199 746 213 780
rect 247 746 261 780
rect 291 746 305 780
rect 339 746 353 780
rect 383 746 397 780
rect 431 746 439 780
rect 573 746 581 780
rect 615 746 629 780
rect 659 746 673 780
rect 707 746 721 780
rect 843 746 857 780
rect 891 746 905 780
rect 935 746 949 780
rect 983 746 997 780
rect 1027 746 1041 780
rect 1075 746 1089 780
rect 1211 746 1225 780
rect 1259 746 1269 780
rect 1299 746 1309 780
rect 1343 746 1351 780
rect 29 780 81 810
rect 111 780 169 810
rect 199 780 261 810
rect 291 780 353 810
rect 383 780 439 810
rect 573 780 629 810
rect 659 780 721 810
rect 843 780 905 810
rect 935 780 997 810
rect 1027 780 1089 810
rect 1211 780 1269 810
rect 1299 780 1351 810
<< scnmos >>
rect 81 303 111 387
rect 169 303 199 387
rect 261 303 291 387
rect 353 303 383 387
rect 629 303 659 387
rect 721 303 751 387
rect 813 303 843 387
rect 905 303 935 387
rect 997 303 1027 387
rect 1089 303 1119 387
rect 1181 303 1211 387
rect 1269 303 1299 387
<< scpmos >>
rect 81 642 111 810
rect 169 642 199 810
rect 261 642 291 810
rect 353 642 383 810
rect 629 642 659 810
rect 721 642 751 810
rect 813 642 843 810
rect 905 642 935 810
rect 997 642 1027 810
rect 1089 642 1119 810
rect 1181 642 1211 810
rect 1269 642 1299 810
<< poly >>
rect 1169 69 1223 85
rect 1169 85 1179 119
rect 1213 85 1223 119
rect 1169 119 1223 135
rect 1181 135 1211 303
rect 893 137 947 153
rect 893 153 903 187
rect 937 153 947 187
rect 893 187 947 203
rect 905 203 935 303
rect 81 277 111 303
rect 169 277 199 303
rect 261 277 291 303
rect 353 277 383 303
rect 629 277 659 303
rect 721 277 751 303
rect 813 277 843 303
rect 997 277 1027 303
rect 1089 277 1119 303
rect 1269 277 1299 303
rect 81 387 111 409
rect 169 387 199 545
rect 261 387 291 409
rect 353 387 383 545
rect 629 387 659 409
rect 721 387 751 545
rect 813 387 843 409
rect 905 387 935 413
rect 997 387 1027 409
rect 1089 387 1119 545
rect 1181 387 1211 413
rect 1269 387 1299 409
rect 69 409 123 425
rect 249 409 303 425
rect 617 409 671 425
rect 801 409 855 425
rect 985 409 1039 425
rect 1257 409 1311 425
rect 69 425 79 459
rect 113 425 123 459
rect 249 425 259 459
rect 293 425 303 459
rect 617 425 627 459
rect 661 425 671 459
rect 801 425 811 459
rect 845 425 855 459
rect 985 425 995 459
rect 1029 425 1039 459
rect 1257 425 1267 459
rect 1301 425 1311 459
rect 69 459 123 475
rect 249 459 303 475
rect 617 459 671 475
rect 801 459 855 475
rect 985 459 1039 475
rect 1257 459 1311 475
rect 81 475 111 642
rect 629 475 659 642
rect 997 475 1027 642
rect 157 545 211 561
rect 341 545 395 561
rect 709 545 763 561
rect 893 545 947 561
rect 1077 545 1131 561
rect 1257 545 1311 561
rect 157 561 167 595
rect 201 561 211 595
rect 341 561 351 595
rect 385 561 395 595
rect 709 561 719 595
rect 753 561 763 595
rect 893 561 903 595
rect 937 561 947 595
rect 1077 561 1087 595
rect 1121 561 1131 595
rect 1257 561 1267 595
rect 1301 561 1311 595
rect 157 595 211 611
rect 341 595 395 611
rect 709 595 763 611
rect 893 595 947 611
rect 1077 595 1131 611
rect 1257 595 1311 611
rect 169 611 199 642
rect 353 611 383 642
rect 721 611 751 642
rect 905 611 935 642
rect 1089 611 1119 642
rect 1269 611 1299 642
rect 261 616 291 642
rect 813 616 843 642
rect 1181 616 1211 642
rect 81 810 111 836
rect 169 810 199 836
rect 261 810 291 885
rect 353 810 383 836
rect 629 810 659 836
rect 721 810 751 836
rect 813 810 843 885
rect 905 810 935 836
rect 997 810 1027 836
rect 1089 810 1119 836
rect 1181 810 1211 885
rect 1269 810 1299 836
rect 249 885 303 901
rect 801 885 855 901
rect 1169 885 1223 901
rect 249 901 259 935
rect 293 901 303 935
rect 801 901 811 935
rect 845 901 855 935
rect 1169 901 1179 935
rect 1213 901 1223 935
rect 249 935 303 951
rect 801 935 855 951
rect 1169 935 1223 951
<< ndiffc >>
rect 37 320 71 354
rect 121 320 155 354
rect 213 320 247 354
rect 305 320 339 354
rect 397 320 431 354
rect 581 320 615 354
rect 673 320 707 354
rect 857 320 891 354
rect 949 320 983 354
rect 1041 320 1075 354
rect 1225 320 1259 354
rect 1309 320 1343 354
<< pdiffc >>
rect 37 678 71 712
rect 121 678 155 712
rect 213 678 247 712
rect 305 678 339 712
rect 397 678 431 712
rect 581 678 615 712
rect 673 678 707 712
rect 857 678 891 712
rect 949 678 983 712
rect 1041 678 1075 712
rect 1225 678 1259 712
rect 1309 678 1343 712
rect 37 746 71 780
rect 121 746 155 780
rect 213 746 247 780
rect 305 746 339 780
rect 397 746 431 780
rect 581 746 615 780
rect 673 746 707 780
rect 857 746 891 780
rect 949 746 983 780
rect 1041 746 1075 780
rect 1225 746 1259 780
rect 1309 746 1343 780
<< polycont >>
rect 1179 85 1213 119
rect 903 153 937 187
rect 79 425 113 459
rect 259 425 293 459
rect 627 425 661 459
rect 811 425 845 459
rect 995 425 1029 459
rect 1267 425 1301 459
rect 167 561 201 595
rect 351 561 385 595
rect 719 561 753 595
rect 903 561 937 595
rect 1087 561 1121 595
rect 1267 561 1301 595
rect 259 901 293 935
rect 811 901 845 935
rect 1179 901 1213 935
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
rect 1259 -17 1317 17
rect 1351 -17 1380 17
rect 121 17 155 85
rect 673 17 707 221
rect 1179 69 1213 85
rect 903 85 1179 119
rect 1213 85 1259 119
rect 903 119 983 153
rect 1179 119 1259 153
rect 29 153 489 187
rect 523 153 581 187
rect 799 153 903 187
rect 937 153 983 171
rect 1179 153 1225 187
rect 29 187 63 304
rect 903 187 937 203
rect 489 221 673 255
rect 1167 221 1351 255
rect 305 255 339 320
rect 489 255 523 289
rect 673 255 707 320
rect 1041 255 1075 320
rect 1317 255 1351 304
rect 397 289 523 320
rect 1133 289 1259 320
rect 29 304 71 320
rect 1309 304 1351 320
rect 29 320 37 354
rect 431 320 523 323
rect 1133 320 1225 354
rect 1343 320 1351 354
rect 29 354 71 370
rect 121 354 155 370
rect 213 354 247 370
rect 305 354 339 370
rect 397 354 431 425
rect 581 354 615 370
rect 673 354 707 370
rect 857 354 891 370
rect 949 354 983 370
rect 1041 354 1075 370
rect 1133 354 1259 370
rect 1309 354 1351 370
rect 1133 370 1213 425
rect 75 409 113 425
rect 259 409 293 425
rect 627 409 661 425
rect 811 409 845 425
rect 995 409 1029 425
rect 1267 409 1305 425
rect 75 425 79 459
rect 113 425 167 459
rect 293 425 431 459
rect 661 425 673 459
rect 845 425 937 459
rect 1029 425 1213 459
rect 1301 425 1317 459
rect 581 441 627 459
rect 75 459 113 475
rect 259 459 293 475
rect 581 459 661 493
rect 811 459 845 475
rect 903 459 937 561
rect 995 459 1029 475
rect 1179 459 1213 662
rect 1267 459 1305 475
rect 351 493 661 527
rect 351 527 431 561
rect 167 545 201 561
rect 719 545 753 561
rect 1087 545 1121 561
rect 1267 545 1305 561
rect 29 561 167 595
rect 385 561 431 579
rect 581 561 719 595
rect 937 561 949 595
rect 1075 561 1087 595
rect 167 595 201 611
rect 351 595 385 611
rect 581 595 615 629
rect 719 595 753 611
rect 903 595 937 611
rect 1087 595 1121 611
rect 1267 595 1305 611
rect 29 662 71 678
rect 121 662 155 678
rect 213 662 247 678
rect 305 662 339 678
rect 397 662 431 678
rect 673 662 707 678
rect 857 662 891 678
rect 949 662 983 678
rect 1041 662 1075 678
rect 1179 662 1259 678
rect 1309 662 1351 678
rect 581 663 615 678
rect 29 678 37 712
rect 1179 678 1225 712
rect 1343 678 1351 712
rect 29 712 71 746
rect 121 712 155 746
rect 397 712 431 746
rect 581 712 615 746
rect 673 712 707 746
rect 949 712 983 746
rect 1041 712 1075 746
rect 1179 712 1259 731
rect 1309 712 1351 746
rect 213 731 247 746
rect 305 731 339 746
rect 857 731 891 746
rect 1225 731 1259 746
rect 29 746 37 780
rect 1343 746 1351 765
rect 799 765 857 780
rect 29 780 71 796
rect 213 780 247 796
rect 305 780 339 796
rect 581 780 615 796
rect 673 780 707 1071
rect 799 780 891 799
rect 949 780 983 833
rect 1041 780 1075 1071
rect 1225 780 1259 796
rect 1309 780 1317 796
rect 29 796 63 901
rect 397 799 431 901
rect 259 885 293 901
rect 811 885 845 901
rect 1179 885 1213 901
rect 29 901 167 935
rect 293 901 431 935
rect 799 901 811 935
rect 259 935 293 951
rect 397 935 431 1071
rect 811 935 845 951
rect 1179 935 1213 969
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
rect 1259 1071 1317 1105
rect 1351 1071 1380 1105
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
rect 1317 -17 1351 17
rect 121 85 155 119
rect 489 153 523 187
rect 581 153 615 187
rect 765 153 799 187
rect 1225 153 1259 187
rect 305 221 339 255
rect 673 221 707 255
rect 1041 221 1075 255
rect 1133 221 1167 255
rect 121 289 155 320
rect 121 289 155 323
rect 213 289 247 323
rect 213 289 247 320
rect 581 289 615 320
rect 581 289 615 323
rect 857 289 891 320
rect 857 289 891 323
rect 949 289 983 323
rect 949 289 983 320
rect 167 425 201 459
rect 673 425 707 459
rect 1317 425 1351 459
rect 949 561 983 595
rect 1041 561 1075 595
rect 1271 561 1305 595
rect 1301 561 1305 595
rect 581 629 615 663
rect 213 697 247 731
rect 305 697 339 731
rect 857 697 891 731
rect 213 712 247 731
rect 305 712 339 731
rect 857 712 891 731
rect 121 765 155 799
rect 397 765 431 799
rect 765 765 799 799
rect 1317 765 1351 799
rect 1343 765 1351 780
rect 121 780 155 799
rect 397 780 431 799
rect 1317 780 1351 799
rect 949 833 983 867
rect 167 901 201 935
rect 765 901 799 935
rect 1179 969 1213 1003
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
rect 1317 1071 1351 1105
<< metal1 >>
rect 0 -48 1380 -17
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
rect 1259 -17 1317 17
rect 1351 -17 1380 17
rect 0 17 1380 48
rect 109 79 167 85
rect 109 85 121 119
rect 155 85 167 119
rect 216 88 1348 116
rect 216 116 244 283
rect 1320 116 1348 419
rect 109 119 167 125
rect 124 125 152 283
rect 477 147 535 153
rect 569 147 627 153
rect 753 147 811 153
rect 1213 147 1271 153
rect 477 153 489 187
rect 523 153 535 187
rect 569 153 581 187
rect 615 153 627 156
rect 753 153 765 156
rect 799 153 811 187
rect 1213 153 1225 187
rect 1259 153 1271 187
rect 615 156 765 184
rect 615 184 627 187
rect 753 184 765 187
rect 477 187 535 193
rect 569 187 627 193
rect 753 187 811 193
rect 1213 187 1271 193
rect 492 193 520 904
rect 1228 193 1256 555
rect 293 215 351 221
rect 661 215 719 221
rect 1029 215 1087 221
rect 1121 215 1179 221
rect 293 221 305 255
rect 339 221 351 224
rect 661 221 673 255
rect 707 221 719 224
rect 1029 221 1041 224
rect 1075 221 1087 255
rect 1121 221 1133 255
rect 1167 221 1179 255
rect 339 224 382 255
rect 707 224 1041 252
rect 707 252 719 255
rect 1029 252 1041 255
rect 293 255 382 261
rect 661 255 719 261
rect 1029 255 1087 261
rect 1121 255 1179 261
rect 354 261 382 691
rect 1136 261 1164 768
rect 109 283 167 289
rect 201 283 259 289
rect 569 283 627 289
rect 845 283 903 289
rect 937 283 995 289
rect 109 289 121 323
rect 155 289 167 323
rect 201 289 213 323
rect 247 289 259 323
rect 569 289 581 323
rect 615 289 627 323
rect 845 289 857 323
rect 891 289 903 323
rect 937 289 949 323
rect 983 289 995 292
rect 983 292 1072 320
rect 983 320 995 323
rect 1044 320 1072 555
rect 109 323 167 329
rect 201 323 259 329
rect 569 323 627 329
rect 845 323 903 329
rect 937 323 995 329
rect 216 329 244 419
rect 584 329 612 623
rect 860 329 888 691
rect 155 419 244 425
rect 661 419 719 425
rect 1305 419 1363 425
rect 155 425 167 459
rect 201 425 244 459
rect 661 425 673 459
rect 707 425 719 459
rect 1305 425 1317 459
rect 1351 425 1363 459
rect 155 459 244 465
rect 661 459 719 465
rect 1305 459 1363 465
rect 216 465 244 691
rect 676 465 704 836
rect 937 555 995 561
rect 1029 555 1087 561
rect 1228 555 1317 561
rect 937 561 949 595
rect 983 561 995 595
rect 1029 561 1041 595
rect 1075 561 1087 595
rect 1228 561 1271 592
rect 1305 561 1317 595
rect 1259 592 1271 595
rect 937 595 995 601
rect 1029 595 1087 601
rect 1259 595 1317 601
rect 952 601 980 768
rect 1044 601 1072 836
rect 569 623 627 629
rect 569 629 581 663
rect 615 629 627 663
rect 569 663 627 669
rect 201 691 259 697
rect 293 691 382 697
rect 845 691 903 697
rect 201 697 213 700
rect 247 697 259 731
rect 293 697 305 731
rect 339 697 382 728
rect 845 697 857 731
rect 891 697 903 731
rect 32 700 213 728
rect 32 728 60 972
rect 201 728 213 731
rect 339 728 351 731
rect 201 731 259 737
rect 293 731 351 737
rect 845 731 903 737
rect 109 759 167 765
rect 385 759 443 765
rect 753 759 811 765
rect 1305 759 1363 765
rect 109 765 121 799
rect 155 765 167 768
rect 385 765 397 768
rect 431 765 443 799
rect 753 765 765 799
rect 799 765 811 799
rect 1305 765 1317 768
rect 1351 765 1363 799
rect 155 768 397 796
rect 860 768 980 796
rect 1136 768 1317 796
rect 155 796 167 799
rect 385 796 397 799
rect 860 796 888 972
rect 1305 796 1317 799
rect 109 799 167 805
rect 385 799 443 805
rect 753 799 811 805
rect 1305 799 1363 805
rect 768 805 796 836
rect 937 827 995 833
rect 937 833 949 867
rect 983 833 995 836
rect 676 836 796 864
rect 983 836 1072 864
rect 983 864 995 867
rect 937 867 995 873
rect 155 895 213 901
rect 753 895 811 901
rect 155 901 167 935
rect 201 901 213 904
rect 753 901 765 904
rect 799 901 811 935
rect 201 904 765 932
rect 201 932 213 935
rect 753 932 765 935
rect 155 935 213 941
rect 753 935 811 941
rect 1167 963 1225 969
rect 1167 969 1179 972
rect 1213 969 1225 1003
rect 32 972 1179 1000
rect 1167 1000 1179 1003
rect 1167 1003 1225 1009
rect 0 1040 1380 1071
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
rect 1259 1071 1317 1105
rect 1351 1071 1380 1105
rect 0 1105 1380 1136
<< labels >>
flabel locali s 29 561 63 595 0 FreeSans 200 0 0 0 CLK
port 1 nsew signal input
flabel locali s 1317 697 1351 731 0 FreeSans 200 0 0 0 D
port 2 nsew signal input
flabel locali s 305 289 339 323 0 FreeSans 200 0 0 0 Q
port 3 nsew signal output
flabel metal1 s 0 -48 1380 48 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 36 -10 56 10 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 36 1078 56 1098 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 0 1040 1380 1136 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1380 1088
string GENERATOR gasc_gen cells/gasc_dff_1/gasc_dff_1.stick
string LEFclass CORE
string LEFsite gasc_16t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 1380 510
string MASKHINTS_PSDM 0 617 1380 879 0 1012 1380 1088 0 879 236 1012 316 879 788 1012 868 879 1156 1012 1236 879 1380 1012
<< end >>
