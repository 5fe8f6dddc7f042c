magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -38 510 958 1126
<< pwell >>
rect 34 -12 58 12
<< ndiff >>
rect 113 47 169 76
rect 199 47 261 76
rect 291 47 353 76
rect 383 47 445 76
rect 475 47 537 131
rect 567 47 629 76
rect 659 47 807 76
rect 113 76 121 110
rect 155 76 169 110
rect 199 76 213 110
rect 247 76 261 110
rect 291 76 305 110
rect 339 76 353 110
rect 383 76 397 110
rect 431 76 445 110
rect 567 76 581 110
rect 615 76 629 110
rect 659 76 673 110
rect 707 76 807 110
rect 113 110 169 131
rect 199 110 261 131
rect 291 110 353 131
rect 383 110 445 131
rect 567 110 629 131
rect 659 110 807 131
rect 29 303 81 320
rect 111 303 169 320
rect 199 303 261 320
rect 291 303 353 320
rect 383 303 445 387
rect 475 303 537 387
rect 567 303 629 323
rect 659 303 809 323
rect 839 303 891 320
rect 29 320 37 354
rect 71 320 81 354
rect 111 320 121 354
rect 155 320 169 354
rect 199 320 213 354
rect 247 320 261 354
rect 291 320 305 354
rect 339 320 353 354
rect 839 320 849 354
rect 883 320 891 354
rect 567 323 581 357
rect 615 323 629 357
rect 659 323 673 357
rect 707 323 809 357
rect 29 354 81 387
rect 111 354 169 387
rect 199 354 261 387
rect 291 354 353 387
rect 839 354 891 387
rect 567 357 629 387
rect 659 357 809 387
<< pdiff >>
rect 29 642 81 680
rect 111 642 169 680
rect 199 642 261 680
rect 291 642 353 680
rect 383 642 445 814
rect 475 642 537 814
rect 567 642 629 680
rect 659 642 809 680
rect 839 642 891 680
rect 29 680 37 714
rect 71 680 81 714
rect 111 680 121 714
rect 155 680 169 714
rect 199 680 213 714
rect 247 680 261 714
rect 291 680 305 714
rect 339 680 353 714
rect 567 680 581 714
rect 615 680 629 714
rect 659 680 673 714
rect 707 680 809 714
rect 839 680 849 714
rect 883 680 891 714
rect 29 714 81 748
rect 111 714 169 748
rect 199 714 261 748
rect 291 714 353 748
rect 567 714 629 748
rect 659 714 809 748
rect 839 714 891 748
rect 29 748 37 782
rect 71 748 81 782
rect 111 748 121 782
rect 155 748 169 782
rect 199 748 213 782
rect 247 748 261 782
rect 291 748 305 782
rect 339 748 353 782
rect 567 748 581 782
rect 615 748 629 782
rect 659 748 673 782
rect 707 748 809 782
rect 839 748 849 782
rect 883 748 891 782
rect 29 782 81 814
rect 111 782 169 814
rect 199 782 261 814
rect 291 782 353 814
rect 567 782 629 814
rect 659 782 809 814
rect 839 782 891 814
rect 113 869 169 900
rect 199 869 261 900
rect 291 869 353 900
rect 383 869 445 900
rect 475 869 537 1041
rect 567 869 629 900
rect 659 869 807 900
rect 113 900 121 934
rect 155 900 169 934
rect 199 900 213 934
rect 247 900 261 934
rect 291 900 305 934
rect 339 900 353 934
rect 383 900 397 934
rect 431 900 445 934
rect 567 900 581 934
rect 615 900 629 934
rect 659 900 673 934
rect 707 900 807 934
rect 113 934 169 968
rect 199 934 261 968
rect 291 934 353 968
rect 383 934 445 968
rect 567 934 629 968
rect 659 934 807 968
rect 113 968 121 1002
rect 155 968 169 1002
rect 199 968 213 1002
rect 247 968 261 1002
rect 291 968 305 1002
rect 339 968 353 1002
rect 383 968 397 1002
rect 431 968 445 1002
rect 567 968 581 1002
rect 615 968 629 1002
rect 659 968 673 1002
rect 707 968 807 1002
rect 113 1002 169 1041
rect 199 1002 261 1041
rect 291 1002 353 1041
rect 383 1002 445 1041
rect 567 1002 629 1041
rect 659 1002 807 1041
<< scnmos >>
rect 169 47 199 131
rect 261 47 291 131
rect 353 47 383 131
rect 445 47 475 131
rect 537 47 567 131
rect 629 47 659 131
rect 81 303 111 387
rect 169 303 199 387
rect 261 303 291 387
rect 353 303 383 387
rect 445 303 475 387
rect 537 303 567 387
rect 629 303 659 387
rect 809 303 839 387
<< scpmos >>
rect 81 642 111 814
rect 169 642 199 814
rect 261 642 291 814
rect 353 642 383 814
rect 445 642 475 814
rect 537 642 567 814
rect 629 642 659 814
rect 809 642 839 814
rect 169 869 199 1041
rect 261 869 291 1041
rect 353 869 383 1041
rect 445 869 475 1041
rect 537 869 567 1041
rect 629 869 659 1041
<< poly >>
rect 169 21 199 47
rect 261 21 291 47
rect 353 21 383 47
rect 445 21 475 47
rect 537 21 567 47
rect 629 21 659 47
rect 169 131 199 303
rect 261 131 291 303
rect 353 131 383 303
rect 445 131 475 303
rect 537 131 567 303
rect 629 131 659 205
rect 617 205 671 221
rect 617 221 627 255
rect 661 221 671 255
rect 617 255 671 271
rect 629 271 659 303
rect 81 277 111 303
rect 809 277 839 303
rect 81 387 111 409
rect 169 387 199 545
rect 261 387 291 409
rect 353 387 383 545
rect 445 387 475 409
rect 537 387 567 545
rect 629 387 659 642
rect 809 387 839 409
rect 69 409 123 425
rect 249 409 303 425
rect 433 409 487 425
rect 797 409 851 425
rect 69 425 79 459
rect 113 425 123 459
rect 249 425 259 459
rect 293 425 303 459
rect 433 425 443 459
rect 477 425 487 459
rect 797 425 807 459
rect 841 425 851 459
rect 69 459 123 475
rect 249 459 303 475
rect 433 459 487 475
rect 797 459 851 475
rect 81 475 111 642
rect 261 475 291 642
rect 445 475 475 642
rect 809 475 839 642
rect 157 545 211 561
rect 341 545 395 561
rect 525 545 579 561
rect 157 561 167 595
rect 201 561 211 595
rect 341 561 351 595
rect 385 561 395 595
rect 525 561 535 595
rect 569 561 579 595
rect 157 595 211 611
rect 341 595 395 611
rect 525 595 579 611
rect 169 611 199 642
rect 353 611 383 642
rect 537 611 567 642
rect 81 814 111 840
rect 169 814 199 869
rect 261 814 291 869
rect 353 814 383 869
rect 445 814 475 869
rect 537 814 567 869
rect 629 814 659 869
rect 809 814 839 840
rect 169 1041 199 1067
rect 261 1041 291 1067
rect 353 1041 383 1067
rect 445 1041 475 1067
rect 537 1041 567 1067
rect 629 1041 659 1067
<< ndiffc >>
rect 121 76 155 110
rect 213 76 247 110
rect 305 76 339 110
rect 397 76 431 110
rect 581 76 615 110
rect 673 76 707 110
rect 37 320 71 354
rect 121 320 155 354
rect 213 320 247 354
rect 305 320 339 354
rect 849 320 883 354
rect 581 323 615 357
rect 673 323 707 357
<< pdiffc >>
rect 37 680 71 714
rect 121 680 155 714
rect 213 680 247 714
rect 305 680 339 714
rect 581 680 615 714
rect 673 680 707 714
rect 849 680 883 714
rect 37 748 71 782
rect 121 748 155 782
rect 213 748 247 782
rect 305 748 339 782
rect 581 748 615 782
rect 673 748 707 782
rect 849 748 883 782
rect 121 900 155 934
rect 213 900 247 934
rect 305 900 339 934
rect 397 900 431 934
rect 581 900 615 934
rect 673 900 707 934
rect 121 968 155 1002
rect 213 968 247 1002
rect 305 968 339 1002
rect 397 968 431 1002
rect 581 968 615 1002
rect 673 968 707 1002
<< polycont >>
rect 627 221 661 255
rect 79 425 113 459
rect 259 425 293 459
rect 443 425 477 459
rect 807 425 841 459
rect 167 561 201 595
rect 351 561 385 595
rect 535 561 569 595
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
rect 891 -17 920 17
rect 29 17 63 221
rect 213 17 247 76
rect 581 17 615 76
rect 857 17 891 304
rect 121 60 155 76
rect 305 60 339 76
rect 397 60 431 76
rect 673 60 707 76
rect 431 85 523 110
rect 707 85 765 110
rect 213 110 247 221
rect 397 110 523 119
rect 581 110 615 126
rect 673 110 765 119
rect 121 119 155 126
rect 305 119 339 126
rect 397 119 431 289
rect 489 119 523 221
rect 673 119 707 126
rect 627 205 661 221
rect 29 221 155 255
rect 213 221 339 255
rect 489 221 627 255
rect 121 255 155 320
rect 305 255 339 320
rect 627 255 661 271
rect 719 255 753 307
rect 523 289 569 307
rect 63 304 71 320
rect 849 304 891 320
rect 523 307 615 323
rect 673 307 753 323
rect 883 320 891 354
rect 29 323 37 354
rect 535 323 581 357
rect 707 323 753 357
rect 29 354 71 370
rect 121 354 155 370
rect 213 354 247 370
rect 305 354 339 370
rect 849 354 891 370
rect 535 357 615 391
rect 673 357 753 391
rect 75 409 113 425
rect 259 409 293 425
rect 443 409 477 425
rect 807 409 845 425
rect 75 425 79 459
rect 293 425 443 459
rect 477 425 615 459
rect 673 425 707 561
rect 799 425 807 459
rect 841 425 845 459
rect 75 459 113 475
rect 259 459 293 475
rect 443 459 477 475
rect 807 459 845 475
rect 75 475 109 561
rect 167 545 201 561
rect 351 545 385 561
rect 535 545 569 561
rect 29 561 109 595
rect 201 561 213 595
rect 339 561 351 595
rect 443 561 535 595
rect 569 561 707 595
rect 765 561 857 595
rect 167 595 201 611
rect 351 595 385 611
rect 443 595 477 697
rect 535 595 569 611
rect 765 595 799 901
rect 29 664 71 680
rect 121 664 155 680
rect 213 664 247 680
rect 305 664 339 680
rect 581 664 615 680
rect 673 664 707 680
rect 849 664 891 680
rect 29 680 37 697
rect 883 680 891 714
rect 431 697 477 731
rect 63 714 71 731
rect 121 714 155 748
rect 213 714 247 748
rect 305 714 339 748
rect 673 714 707 748
rect 849 714 891 748
rect 29 731 71 748
rect 581 731 615 748
rect 29 748 37 782
rect 883 748 891 782
rect 339 765 523 782
rect 29 782 71 798
rect 305 782 523 799
rect 581 782 615 799
rect 849 782 891 798
rect 857 798 891 1071
rect 489 799 523 1071
rect 29 867 63 1071
rect 397 867 431 900
rect 121 884 155 900
rect 213 884 247 900
rect 305 884 339 900
rect 581 884 615 900
rect 673 884 707 900
rect 707 901 799 934
rect 121 934 155 968
rect 213 934 247 968
rect 305 934 339 968
rect 397 934 431 968
rect 581 934 615 968
rect 673 934 799 935
rect 673 935 707 968
rect 213 1002 247 1071
rect 397 1002 431 1018
rect 581 1002 615 1071
rect 673 1002 707 1018
rect 121 1003 155 1018
rect 305 1003 339 1018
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
rect 891 1071 920 1105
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
rect 121 85 155 119
rect 305 85 339 119
rect 765 85 799 119
rect 121 110 155 119
rect 305 110 339 119
rect 719 221 753 255
rect 29 289 63 323
rect 29 289 63 320
rect 213 289 247 320
rect 213 289 247 323
rect 397 289 431 323
rect 489 289 523 323
rect 29 320 37 323
rect 765 425 799 459
rect 213 561 247 595
rect 305 561 339 595
rect 857 561 891 595
rect 29 697 37 714
rect 29 697 63 731
rect 397 697 431 731
rect 581 697 615 731
rect 29 714 63 731
rect 581 714 615 731
rect 121 765 155 799
rect 213 765 247 799
rect 673 765 707 799
rect 121 782 155 799
rect 213 782 247 799
rect 673 782 707 799
rect 29 833 63 867
rect 397 833 431 867
rect 121 969 155 1003
rect 305 969 339 1003
rect 121 1002 155 1003
rect 305 1002 339 1003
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
<< metal1 >>
rect 0 -48 920 -17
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
rect 891 -17 920 17
rect 0 17 920 48
rect 109 79 167 85
rect 293 79 351 85
rect 753 79 811 85
rect 109 85 121 119
rect 155 85 167 88
rect 293 85 305 88
rect 339 85 351 119
rect 753 85 765 119
rect 799 85 811 88
rect 155 88 305 116
rect 799 88 888 116
rect 155 116 167 119
rect 293 116 305 119
rect 799 116 811 119
rect 860 116 888 555
rect 109 119 167 125
rect 293 119 351 125
rect 753 119 811 125
rect 216 156 750 184
rect 216 184 244 283
rect 722 184 750 215
rect 707 215 765 221
rect 707 221 719 255
rect 753 221 765 255
rect 308 224 612 252
rect 308 252 336 496
rect 584 252 612 292
rect 707 255 765 261
rect 17 283 75 289
rect 201 283 259 289
rect 385 283 443 289
rect 477 283 535 289
rect 17 289 29 323
rect 63 289 75 292
rect 201 289 213 323
rect 247 289 259 323
rect 385 289 397 323
rect 431 289 443 323
rect 477 289 489 323
rect 523 289 535 323
rect 63 292 152 320
rect 584 292 796 320
rect 63 320 75 323
rect 124 320 152 496
rect 768 320 796 419
rect 17 323 75 329
rect 201 323 259 329
rect 385 323 443 329
rect 477 323 535 329
rect 400 329 428 632
rect 492 329 520 564
rect 753 419 811 425
rect 753 425 765 459
rect 799 425 811 459
rect 753 459 811 465
rect 124 496 336 524
rect 124 524 152 700
rect 308 524 336 555
rect 201 555 259 561
rect 293 555 351 561
rect 845 555 903 561
rect 201 561 213 595
rect 247 561 259 595
rect 293 561 305 595
rect 339 561 351 595
rect 845 561 857 595
rect 891 561 903 595
rect 492 564 612 592
rect 584 592 612 691
rect 201 595 259 601
rect 293 595 351 601
rect 845 595 903 601
rect 216 601 244 700
rect 400 632 520 660
rect 492 660 520 836
rect 17 691 75 697
rect 385 691 443 697
rect 569 691 627 697
rect 17 697 29 731
rect 63 697 75 700
rect 385 697 397 700
rect 431 697 443 731
rect 569 697 581 731
rect 615 697 627 731
rect 63 700 152 728
rect 216 700 397 728
rect 63 728 75 731
rect 385 728 397 731
rect 17 731 75 737
rect 385 731 443 737
rect 569 731 627 737
rect 109 759 167 765
rect 201 759 259 765
rect 661 759 719 765
rect 109 765 121 768
rect 155 765 167 799
rect 201 765 213 799
rect 247 765 259 768
rect 661 765 673 799
rect 707 765 719 799
rect 32 768 121 796
rect 247 768 336 796
rect 32 796 60 827
rect 109 796 121 799
rect 247 796 259 799
rect 308 796 336 904
rect 109 799 167 805
rect 201 799 259 805
rect 661 799 719 805
rect 676 805 704 904
rect 17 827 75 833
rect 385 827 443 833
rect 17 833 29 867
rect 63 833 75 867
rect 385 833 397 867
rect 431 833 443 836
rect 431 836 520 864
rect 431 864 443 867
rect 17 867 75 873
rect 385 867 443 873
rect 308 904 704 932
rect 109 963 167 969
rect 293 963 351 969
rect 109 969 121 1003
rect 155 969 167 972
rect 293 969 305 972
rect 339 969 351 1003
rect 155 972 305 1000
rect 155 1000 167 1003
rect 293 1000 305 1003
rect 109 1003 167 1009
rect 293 1003 351 1009
rect 0 1040 920 1071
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
rect 891 1071 920 1105
rect 0 1105 920 1136
<< labels >>
flabel locali s 581 425 615 459 0 FreeSans 200 0 0 0 x
port 1 nsew signal input
flabel locali s 673 425 707 459 0 FreeSans 200 0 0 0 y
port 2 nsew signal input
flabel locali s 29 561 63 595 0 FreeSans 200 0 0 0 z
port 3 nsew signal input
flabel locali s 765 561 799 595 0 FreeSans 200 0 0 0 c
port 4 nsew signal output
flabel locali s 581 765 615 799 0 FreeSans 200 0 0 0 s
port 5 nsew signal output
flabel metal1 s 0 -48 920 48 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel pwell s 36 -10 56 10 0 FreeSans 200 0 0 0 VNB
port 7 nsew ground bidirectional
flabel nwell s 36 1078 56 1098 0 FreeSans 200 0 0 0 VPB
port 8 nsew power bidirectional
flabel metal1 s 0 1040 920 1136 0 FreeSans 200 0 0 0 VPWR
port 9 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 920 1088
string GENERATOR gasc_gen cells/gasc_ppm_1/gasc_ppm_1.stick
string LEFclass CORE
string LEFsite gasc_16t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 920 510
string MASKHINTS_PSDM 0 617 920 1088
<< end >>
