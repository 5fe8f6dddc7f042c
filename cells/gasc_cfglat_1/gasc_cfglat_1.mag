magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -38 510 1694 1126
<< pwell >>
rect 34 -12 58 12
<< ndiff >>
rect 29 303 81 320
rect 111 303 163 320
rect 297 303 353 320
rect 383 303 445 320
rect 475 303 531 320
rect 665 303 721 320
rect 751 303 905 320
rect 935 303 997 320
rect 1027 303 1089 320
rect 1119 303 1181 320
rect 1211 303 1273 320
rect 1303 303 1365 320
rect 1395 303 1457 387
rect 1487 303 1545 320
rect 1575 303 1627 320
rect 29 320 37 354
rect 71 320 81 354
rect 111 320 121 354
rect 155 320 163 354
rect 297 320 305 354
rect 339 320 353 354
rect 383 320 397 354
rect 431 320 445 354
rect 475 320 489 354
rect 523 320 531 354
rect 665 320 673 354
rect 707 320 721 354
rect 751 320 765 354
rect 799 320 905 354
rect 935 320 949 354
rect 983 320 997 354
rect 1027 320 1041 354
rect 1075 320 1089 354
rect 1119 320 1133 354
rect 1167 320 1181 354
rect 1211 320 1225 354
rect 1259 320 1273 354
rect 1303 320 1317 354
rect 1351 320 1365 354
rect 1487 320 1501 354
rect 1535 320 1545 354
rect 1575 320 1585 354
rect 1619 320 1627 354
rect 29 354 81 387
rect 111 354 163 387
rect 297 354 353 387
rect 383 354 445 387
rect 475 354 531 387
rect 665 354 721 387
rect 751 354 905 387
rect 935 354 997 387
rect 1027 354 1089 387
rect 1119 354 1181 387
rect 1211 354 1273 387
rect 1303 354 1365 387
rect 1487 354 1545 387
rect 1575 354 1627 387
<< pdiff >>
rect 29 642 81 678
rect 111 642 163 678
rect 297 642 353 678
rect 383 642 445 678
rect 475 642 531 678
rect 665 642 721 678
rect 751 642 905 678
rect 935 642 997 678
rect 1027 642 1089 678
rect 1119 642 1181 678
rect 1211 642 1273 678
rect 1303 642 1359 678
rect 1493 642 1545 678
rect 1575 642 1627 678
rect 29 678 37 712
rect 71 678 81 712
rect 111 678 121 712
rect 155 678 163 712
rect 297 678 305 712
rect 339 678 353 712
rect 383 678 397 712
rect 431 678 445 712
rect 475 678 489 712
rect 523 678 531 712
rect 665 678 673 712
rect 707 678 721 712
rect 751 678 765 712
rect 799 678 905 712
rect 935 678 949 712
rect 983 678 997 712
rect 1027 678 1041 712
rect 1075 678 1089 712
rect 1119 678 1133 712
rect 1167 678 1181 712
rect 1211 678 1225 712
rect 1259 678 1273 712
rect 1303 678 1317 712
rect 1351 678 1359 712
rect 1493 678 1501 712
rect 1535 678 1545 712
rect 1575 678 1585 712
rect 1619 678 1627 712
rect 29 712 81 746
rect 111 712 163 746
rect 297 712 353 746
rect 383 712 445 746
rect 475 712 531 746
rect 665 712 721 746
rect 751 712 905 746
rect 935 712 997 746
rect 1027 712 1089 746
rect 1119 712 1181 746
rect 1211 712 1273 746
rect 1303 712 1359 746
rect 1493 712 1545 746
rect 1575 712 1627 746
rect 29 746 37 780
rect 71 746 81 780
rect 111 746 121 780
rect 155 746 163 780
rect 297 746 305 780
rect 339 746 353 780
rect 383 746 397 780
rect 431 746 445 780
rect 475 746 489 780
rect 523 746 531 780
rect 665 746 673 780
rect 707 746 721 780
rect 751 746 765 780
rect 799 746 905 780
rect 935 746 949 780
rect 983 746 997 780
rect 1027 746 1041 780
rect 1075 746 1089 780
rect 1119 746 1133 780
rect 1167 746 1181 780
rect 1211 746 1225 780
rect 1259 746 1273 780
rect 1303 746 1317 780
rect 1351 746 1359 780
rect 1493 746 1501 780
rect 1535 746 1545 780
rect 1575 746 1585 780
rect 1619 746 1627 780
rect 29 780 81 810
rect 111 780 163 810
rect 297 780 353 810
rect 383 780 445 810
rect 475 780 531 810
rect 665 780 721 810
rect 751 780 905 810
rect 935 780 997 810
rect 1027 780 1089 810
rect 1119 780 1181 810
rect 1211 780 1273 810
rect 1303 780 1359 810
rect 1493 780 1545 810
rect 1575 780 1627 810
rect 941 930 997 955
rect 1027 930 1089 1014
rect 1119 930 1175 955
rect 941 955 949 989
rect 983 955 997 989
rect 1119 955 1133 989
rect 1167 955 1175 989
rect 941 989 997 1014
rect 1119 989 1175 1014
<< scnmos >>
rect 81 303 111 387
rect 353 303 383 387
rect 445 303 475 387
rect 721 303 751 387
rect 905 303 935 387
rect 997 303 1027 387
rect 1089 303 1119 387
rect 1181 303 1211 387
rect 1273 303 1303 387
rect 1365 303 1395 387
rect 1457 303 1487 387
rect 1545 303 1575 387
<< scpmos >>
rect 81 642 111 810
rect 353 642 383 810
rect 445 642 475 810
rect 721 642 751 810
rect 905 642 935 810
rect 997 642 1027 810
rect 1089 642 1119 810
rect 1181 642 1211 810
rect 1273 642 1303 810
rect 1545 642 1575 810
<< scpmoshvt >>
rect 997 930 1027 1014
rect 1089 930 1119 1014
<< poly >>
rect 985 137 1039 153
rect 1169 137 1223 153
rect 985 153 995 187
rect 1029 153 1039 187
rect 1169 153 1179 187
rect 1213 153 1223 187
rect 985 187 1039 203
rect 1169 187 1223 203
rect 997 203 1027 303
rect 1181 203 1211 303
rect 81 277 111 303
rect 353 277 383 303
rect 445 277 475 303
rect 721 277 751 303
rect 905 277 935 303
rect 1089 277 1119 303
rect 1273 277 1303 303
rect 1365 277 1395 303
rect 1457 277 1487 303
rect 1545 277 1575 303
rect 81 387 111 409
rect 353 387 383 409
rect 445 387 475 545
rect 721 387 751 409
rect 905 387 935 409
rect 997 387 1027 642
rect 1089 387 1119 409
rect 1181 387 1211 413
rect 1273 387 1303 409
rect 1365 387 1395 545
rect 1457 387 1487 409
rect 1545 387 1575 545
rect 69 409 123 425
rect 341 409 395 425
rect 709 409 763 425
rect 893 409 947 425
rect 1077 409 1131 425
rect 1261 409 1315 425
rect 1445 409 1499 425
rect 69 425 79 459
rect 113 425 123 459
rect 341 425 351 459
rect 385 425 395 459
rect 709 425 719 459
rect 753 425 763 459
rect 893 425 903 459
rect 937 425 947 459
rect 1077 425 1087 459
rect 1121 425 1131 459
rect 1261 425 1271 459
rect 1305 425 1315 459
rect 1445 425 1455 459
rect 1489 425 1499 459
rect 69 459 123 475
rect 341 459 395 475
rect 709 459 763 475
rect 893 459 947 475
rect 1077 459 1131 475
rect 1261 459 1315 475
rect 1445 459 1499 475
rect 81 475 111 642
rect 353 475 383 642
rect 1089 475 1119 642
rect 433 545 487 561
rect 709 545 763 561
rect 893 545 947 561
rect 1169 545 1223 561
rect 1353 545 1407 561
rect 1533 545 1587 561
rect 433 561 443 595
rect 477 561 487 595
rect 709 561 719 595
rect 753 561 763 595
rect 893 561 903 595
rect 937 561 947 595
rect 1169 561 1179 595
rect 1213 561 1223 595
rect 1353 561 1363 595
rect 1397 561 1407 595
rect 1533 561 1543 595
rect 1577 561 1587 595
rect 433 595 487 611
rect 709 595 763 611
rect 893 595 947 611
rect 1169 595 1223 611
rect 1353 595 1407 611
rect 1533 595 1587 611
rect 445 611 475 642
rect 721 611 751 642
rect 905 611 935 642
rect 1181 611 1211 642
rect 1545 611 1575 642
rect 1273 616 1303 642
rect 81 810 111 836
rect 353 810 383 836
rect 445 810 475 836
rect 721 810 751 836
rect 905 810 935 836
rect 997 810 1027 930
rect 1089 810 1119 930
rect 1181 810 1211 836
rect 1273 810 1303 885
rect 1545 810 1575 836
rect 1261 885 1315 901
rect 1261 901 1271 935
rect 1305 901 1315 935
rect 1261 935 1315 951
rect 997 1014 1027 1040
rect 1089 1014 1119 1040
<< ndiffc >>
rect 37 320 71 354
rect 121 320 155 354
rect 305 320 339 354
rect 397 320 431 354
rect 489 320 523 354
rect 673 320 707 354
rect 765 320 799 354
rect 949 320 983 354
rect 1041 320 1075 354
rect 1133 320 1167 354
rect 1225 320 1259 354
rect 1317 320 1351 354
rect 1501 320 1535 354
rect 1585 320 1619 354
<< pdiffc >>
rect 37 678 71 712
rect 121 678 155 712
rect 305 678 339 712
rect 397 678 431 712
rect 489 678 523 712
rect 673 678 707 712
rect 765 678 799 712
rect 949 678 983 712
rect 1041 678 1075 712
rect 1133 678 1167 712
rect 1225 678 1259 712
rect 1317 678 1351 712
rect 1501 678 1535 712
rect 1585 678 1619 712
rect 37 746 71 780
rect 121 746 155 780
rect 305 746 339 780
rect 397 746 431 780
rect 489 746 523 780
rect 673 746 707 780
rect 765 746 799 780
rect 949 746 983 780
rect 1041 746 1075 780
rect 1133 746 1167 780
rect 1225 746 1259 780
rect 1317 746 1351 780
rect 1501 746 1535 780
rect 1585 746 1619 780
rect 949 955 983 989
rect 1133 955 1167 989
<< polycont >>
rect 995 153 1029 187
rect 1179 153 1213 187
rect 79 425 113 459
rect 351 425 385 459
rect 719 425 753 459
rect 903 425 937 459
rect 1087 425 1121 459
rect 1271 425 1305 459
rect 1455 425 1489 459
rect 443 561 477 595
rect 719 561 753 595
rect 903 561 937 595
rect 1179 561 1213 595
rect 1363 561 1397 595
rect 1543 561 1577 595
rect 1271 901 1305 935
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
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1656 17
rect 121 17 155 85
rect 397 17 431 85
rect 903 17 937 153
rect 1179 17 1213 153
rect 1501 17 1535 320
rect 995 85 1087 119
rect 995 119 1075 153
rect 1593 119 1627 304
rect 1029 153 1075 171
rect 995 187 1029 203
rect 1179 187 1213 203
rect 29 221 615 255
rect 673 221 719 255
rect 29 255 63 289
rect 581 255 615 425
rect 673 255 707 320
rect 765 289 811 320
rect 937 289 983 320
rect 63 304 71 320
rect 489 304 523 320
rect 1585 304 1627 320
rect 799 320 811 323
rect 937 320 949 323
rect 1619 320 1627 354
rect 29 323 37 354
rect 29 354 71 370
rect 121 354 155 370
rect 305 354 339 370
rect 397 354 431 370
rect 489 354 523 425
rect 673 354 707 370
rect 765 354 799 370
rect 949 354 983 370
rect 1041 354 1075 370
rect 1133 354 1167 370
rect 1225 354 1259 370
rect 1317 354 1351 370
rect 1501 354 1535 370
rect 1585 354 1627 370
rect 1593 370 1627 425
rect 75 409 113 425
rect 351 409 385 425
rect 719 409 753 425
rect 903 409 937 425
rect 1087 409 1121 425
rect 1271 409 1305 425
rect 1455 409 1489 425
rect 75 425 79 459
rect 385 425 489 459
rect 581 425 719 459
rect 753 425 845 459
rect 937 425 995 459
rect 1121 425 1271 459
rect 1489 425 1593 459
rect 113 441 155 459
rect 75 459 155 493
rect 351 459 385 475
rect 719 459 753 475
rect 811 459 845 561
rect 903 459 937 475
rect 1087 459 1121 493
rect 1271 459 1305 475
rect 1455 459 1489 475
rect 75 493 247 527
rect 581 493 627 527
rect 213 527 247 901
rect 443 545 477 561
rect 719 545 753 561
rect 903 545 937 561
rect 1179 545 1213 561
rect 1363 545 1397 561
rect 1543 545 1581 561
rect 431 561 443 595
rect 581 561 719 595
rect 811 561 903 595
rect 1041 561 1179 595
rect 1397 561 1409 595
rect 1535 561 1543 595
rect 1577 561 1581 595
rect 29 595 63 662
rect 305 595 339 678
rect 443 595 477 611
rect 581 595 615 901
rect 719 595 753 611
rect 903 595 937 611
rect 1041 595 1075 678
rect 1179 595 1213 611
rect 1363 595 1397 611
rect 1543 595 1581 611
rect 29 662 71 678
rect 121 662 155 678
rect 397 662 431 678
rect 489 662 523 678
rect 673 662 707 678
rect 765 662 799 678
rect 949 662 983 678
rect 1133 662 1167 678
rect 1225 662 1259 678
rect 1317 662 1351 678
rect 1501 662 1535 678
rect 1585 662 1627 678
rect 29 678 37 712
rect 1619 678 1627 697
rect 799 697 811 712
rect 937 697 949 712
rect 29 712 71 746
rect 121 712 155 746
rect 305 712 339 746
rect 397 712 431 746
rect 765 712 811 731
rect 937 712 983 731
rect 1041 712 1075 746
rect 1133 712 1167 746
rect 1501 712 1535 746
rect 1585 712 1593 731
rect 489 731 523 746
rect 673 731 707 746
rect 765 731 799 746
rect 949 731 983 746
rect 1225 731 1259 746
rect 1317 731 1351 746
rect 1409 731 1443 901
rect 1585 731 1627 746
rect 29 746 37 780
rect 1619 746 1627 780
rect 29 780 71 796
rect 121 780 155 1071
rect 305 780 339 796
rect 397 780 431 833
rect 489 780 523 796
rect 673 780 707 796
rect 765 780 799 969
rect 949 780 983 796
rect 1041 780 1075 1071
rect 1133 780 1167 833
rect 1225 780 1259 799
rect 1317 780 1351 796
rect 1501 780 1535 1071
rect 1585 780 1627 796
rect 339 833 431 867
rect 1133 833 1305 867
rect 1225 867 1305 901
rect 213 901 673 935
rect 1225 901 1271 919
rect 1305 901 1443 935
rect 1271 935 1305 951
rect 949 939 983 955
rect 1133 939 1167 955
rect 523 969 799 1003
rect 1167 969 1179 989
rect 949 989 983 1071
rect 1133 989 1179 1003
rect 305 1003 339 1071
rect 1133 1003 1167 1005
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
rect 1351 1071 1409 1105
rect 1443 1071 1501 1105
rect 1535 1071 1593 1105
rect 1627 1071 1656 1105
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
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 121 85 155 119
rect 397 85 431 119
rect 1087 85 1121 119
rect 1593 85 1627 119
rect 903 153 937 187
rect 719 221 753 255
rect 29 289 63 320
rect 29 289 63 323
rect 121 289 155 323
rect 121 289 155 320
rect 305 289 339 320
rect 305 289 339 323
rect 397 289 431 323
rect 397 289 431 320
rect 811 289 845 323
rect 903 289 937 323
rect 1041 289 1075 323
rect 1041 289 1075 320
rect 1133 289 1167 323
rect 1133 289 1167 320
rect 1225 289 1259 320
rect 1225 289 1259 323
rect 1317 289 1351 323
rect 1317 289 1351 320
rect 29 320 37 323
rect 489 425 523 459
rect 995 425 1029 459
rect 1593 425 1627 459
rect 627 493 661 527
rect 1087 493 1121 527
rect 29 561 63 595
rect 305 561 339 595
rect 397 561 431 595
rect 1409 561 1443 595
rect 1501 561 1535 595
rect 489 697 523 731
rect 673 697 707 731
rect 811 697 845 731
rect 903 697 937 731
rect 1225 697 1259 731
rect 1317 697 1351 731
rect 1409 697 1443 731
rect 1593 697 1627 731
rect 1619 697 1627 712
rect 489 712 523 731
rect 673 712 707 731
rect 1225 712 1259 731
rect 1317 712 1351 731
rect 1593 712 1627 731
rect 305 833 339 867
rect 673 901 707 935
rect 305 969 339 1003
rect 489 969 523 1003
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
rect 1409 1071 1443 1105
rect 1501 1071 1535 1105
rect 1593 1071 1627 1105
<< metal1 >>
rect 0 -48 1656 -17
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
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1656 17
rect 0 17 1656 48
rect 109 79 167 85
rect 385 79 443 85
rect 1075 79 1133 85
rect 1581 79 1639 85
rect 109 85 121 119
rect 155 85 167 119
rect 385 85 397 119
rect 431 85 443 119
rect 1075 85 1087 119
rect 1121 85 1133 88
rect 1581 85 1593 88
rect 1627 85 1639 119
rect 1121 88 1593 116
rect 1121 116 1133 119
rect 1581 116 1593 119
rect 109 119 167 125
rect 385 119 443 125
rect 1075 119 1133 125
rect 1581 119 1639 125
rect 124 125 152 283
rect 400 125 428 283
rect 891 147 949 153
rect 891 153 903 187
rect 937 153 949 156
rect 937 156 1072 184
rect 937 184 949 187
rect 1044 184 1072 283
rect 891 187 949 193
rect 707 215 765 221
rect 707 221 719 255
rect 753 221 765 255
rect 1136 224 1440 252
rect 1136 252 1164 283
rect 1412 252 1440 555
rect 707 255 765 261
rect 722 261 750 691
rect 17 283 75 289
rect 109 283 167 289
rect 293 283 351 289
rect 385 283 443 289
rect 799 283 857 289
rect 891 283 949 289
rect 1029 283 1087 289
rect 1121 283 1179 289
rect 1213 283 1271 289
rect 1305 283 1363 289
rect 17 289 29 323
rect 63 289 75 323
rect 109 289 121 323
rect 155 289 167 323
rect 293 289 305 323
rect 339 289 351 323
rect 385 289 397 323
rect 431 289 443 323
rect 799 289 811 323
rect 845 289 857 323
rect 891 289 903 323
rect 937 289 949 323
rect 1029 289 1041 323
rect 1075 289 1087 323
rect 1121 289 1133 323
rect 1167 289 1179 323
rect 1213 289 1225 323
rect 1259 289 1271 323
rect 1305 289 1317 323
rect 1351 289 1363 323
rect 17 323 75 329
rect 109 323 167 329
rect 293 323 351 329
rect 385 323 443 329
rect 799 323 857 329
rect 891 323 949 329
rect 1029 323 1087 329
rect 1121 323 1179 329
rect 1213 323 1271 329
rect 1305 323 1363 329
rect 32 329 60 555
rect 308 329 336 555
rect 814 329 842 691
rect 906 329 934 691
rect 1228 329 1256 691
rect 1320 329 1348 691
rect 477 419 535 425
rect 983 419 1041 425
rect 1581 419 1639 425
rect 477 425 489 459
rect 523 425 535 459
rect 983 425 995 459
rect 1029 425 1041 459
rect 1581 425 1593 459
rect 1627 425 1639 459
rect 477 459 535 465
rect 983 459 1041 465
rect 1581 459 1639 465
rect 492 465 520 691
rect 998 465 1026 904
rect 1596 465 1624 691
rect 615 487 673 493
rect 1075 487 1133 493
rect 615 493 627 527
rect 661 493 673 527
rect 1075 493 1087 527
rect 1121 493 1133 527
rect 615 527 673 533
rect 1075 527 1133 533
rect 630 533 658 564
rect 1090 533 1118 972
rect 17 555 75 561
rect 293 555 351 561
rect 385 555 443 561
rect 1397 555 1455 561
rect 1489 555 1547 561
rect 17 561 29 595
rect 63 561 75 595
rect 293 561 305 595
rect 339 561 351 595
rect 385 561 397 595
rect 431 561 443 595
rect 1397 561 1409 595
rect 1443 561 1455 595
rect 1489 561 1501 595
rect 1535 561 1547 595
rect 584 564 658 592
rect 584 592 612 972
rect 17 595 75 601
rect 293 595 351 601
rect 385 595 443 601
rect 1397 595 1455 601
rect 1489 595 1547 601
rect 400 601 428 972
rect 1412 601 1440 691
rect 1504 601 1532 768
rect 477 691 535 697
rect 661 691 750 697
rect 799 691 857 697
rect 891 691 949 697
rect 1213 691 1271 697
rect 1305 691 1363 697
rect 1397 691 1455 697
rect 1581 691 1639 697
rect 477 697 489 731
rect 523 697 535 731
rect 661 697 673 731
rect 707 697 750 728
rect 799 697 811 731
rect 845 697 857 731
rect 891 697 903 731
rect 937 697 949 731
rect 1213 697 1225 731
rect 1259 697 1271 731
rect 1305 697 1317 731
rect 1351 697 1363 731
rect 1397 697 1409 731
rect 1443 697 1455 731
rect 1581 697 1593 731
rect 1627 697 1639 731
rect 707 728 719 731
rect 477 731 535 737
rect 661 731 719 737
rect 799 731 857 737
rect 891 731 949 737
rect 1213 731 1271 737
rect 1305 731 1363 737
rect 1397 731 1455 737
rect 1581 731 1639 737
rect 1320 737 1348 768
rect 1320 768 1532 796
rect 1320 796 1348 972
rect 293 827 351 833
rect 293 833 305 867
rect 339 833 351 867
rect 293 867 351 873
rect 308 873 336 963
rect 661 895 719 901
rect 661 901 673 935
rect 707 901 719 904
rect 707 904 1026 932
rect 707 932 719 935
rect 661 935 719 941
rect 293 963 351 969
rect 477 963 535 969
rect 1167 963 1225 969
rect 293 969 305 1003
rect 339 969 351 1003
rect 477 969 489 972
rect 523 969 535 1003
rect 1167 969 1179 1003
rect 1213 969 1225 972
rect 400 972 489 1000
rect 584 972 1118 1000
rect 1213 972 1348 1000
rect 477 1000 489 1003
rect 1213 1000 1225 1003
rect 293 1003 351 1009
rect 477 1003 535 1009
rect 1167 1003 1225 1009
rect 0 1040 1656 1071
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
rect 1351 1071 1409 1105
rect 1443 1071 1501 1105
rect 1535 1071 1593 1105
rect 1627 1071 1656 1105
rect 0 1105 1656 1136
<< labels >>
flabel locali s 1225 765 1259 799 0 FreeSans 200 0 0 0 D
port 1 nsew signal input
flabel locali s 581 493 615 527 0 FreeSans 200 0 0 0 WE
port 2 nsew signal input
flabel locali s 213 493 247 527 0 FreeSans 200 0 0 0 RE
port 3 nsew signal input
flabel locali s 673 289 707 323 0 FreeSans 200 0 0 0 RI
port 4 nsew signal input
flabel locali s 949 289 983 323 0 FreeSans 200 0 0 0 Q
port 5 nsew signal output
flabel locali s 305 629 339 663 0 FreeSans 200 0 0 0 RO
port 6 nsew signal output
flabel metal1 s 0 -48 1656 48 0 FreeSans 200 0 0 0 VGND
port 7 nsew ground bidirectional abutment
flabel pwell s 36 -10 56 10 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
flabel nwell s 36 1078 56 1098 0 FreeSans 200 0 0 0 VPB
port 9 nsew power bidirectional
flabel metal1 s 0 1040 1656 1136 0 FreeSans 200 0 0 0 VPWR
port 10 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1656 1088
string GENERATOR gasc_gen cells/gasc_cfglat_1/gasc_cfglat_1.stick
string LEFclass CORE
string LEFsite gasc_16t
string LEFsymmetry X Y
string MASKHINTS_HVTP 905 894 1211 1050
string MASKHINTS_NSDM 0 0 1656 510
string MASKHINTS_PSDM 0 617 1656 879 0 1012 1656 1088 0 879 1248 1012 1328 879 1656 1012
<< end >>
