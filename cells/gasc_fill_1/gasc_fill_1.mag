magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -38 510 130 1126
<< pwell >>
rect 34 -12 58 12
<< locali >>
rect 0 -17 29 17
rect 63 -17 92 17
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
flabel pwell s 36 -10 56 10 0 FreeSans 200 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell s 36 1078 56 1098 0 FreeSans 200 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 s 0 1040 92 1136 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 92 1088
string GENERATOR gasc_gen cells/gasc_fill_1/gasc_fill_1.stick
string LEFclass CORE SPACER
string LEFsite gasc_16t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 92 510
string MASKHINTS_PSDM 0 617 92 1088
<< end >>
