magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -38 510 130 1126
<< psubdiff >>
rect 29 102 63 126
rect 29 160 63 194
rect 29 228 63 262
rect 29 296 63 330
rect 29 364 63 388
<< nsubdiff >>
rect 29 642 63 666
rect 29 700 63 734
rect 29 768 63 802
rect 29 836 63 870
rect 29 904 63 928
<< psubdiffcont >>
rect 29 126 63 160
rect 29 194 63 228
rect 29 262 63 296
rect 29 330 63 364
<< nsubdiffcont >>
rect 29 666 63 700
rect 29 734 63 768
rect 29 802 63 836
rect 29 870 63 904
<< locali >>
rect 0 -17 29 17
rect 63 -17 92 17
rect 29 17 63 126
rect 29 160 63 194
rect 29 228 63 262
rect 29 296 63 330
rect 29 364 63 380
rect 29 650 63 666
rect 29 700 63 734
rect 29 768 63 802
rect 29 836 63 870
rect 29 904 63 1071
rect 0 1071 29 1105
rect 63 1071 92 1105
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
<< metal1 >>
rect 0 -48 92 -17
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 17 92 48
rect 0 1040 92 1071
rect 0 1071 29 1105
rect 63 1071 92 1105
rect 0 1105 92 1136
<< labels >>
flabel metal1 s 0 -48 92 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 1040 92 1136 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 92 1088
string GENERATOR gasc_gen cells/gasc_tap/gasc_tap.stick
string LEFclass CORE WELLTAP
string LEFsite gasc_16t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 92 76 0 586 92 1012
string MASKHINTS_PSDM 0 76 92 541 0 1012 92 1088
<< end >>
