magic
# written by gen/make_cell.tcl from gen/cells/ns_tap_1.tcl and template/sg13g2.tmpl
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -48 350 336 834
<< psubdiff >>
rect 0 16 288 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 288 16
rect 0 -30 288 -16
<< nsubdiff >>
rect 0 772 288 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 288 772
rect 0 726 288 740
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
<< metal1 >>
rect 0 772 288 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 288 772
rect 0 712 288 740
rect 75 676 117 712
rect 75 636 76 676
rect 116 636 117 676
rect 75 627 117 636
rect 171 120 213 129
rect 171 80 172 120
rect 212 80 213 120
rect 171 44 213 80
rect 0 16 288 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 288 16
rect 0 -44 288 -16
<< via1 >>
rect 76 636 116 676
rect 172 80 212 120
<< metal2 >>
rect 76 676 116 685
rect 76 541 116 636
rect 172 120 212 215
rect 172 71 212 80
<< via2 >>
rect 76 636 116 676
rect 172 80 212 120
<< metal3 >>
rect 76 676 116 685
rect 76 541 116 636
rect 172 120 212 215
rect 172 71 212 80
<< via3 >>
rect 76 636 116 676
rect 172 80 212 120
<< metal4 >>
rect 72 676 120 685
rect 72 636 76 676
rect 116 636 120 676
rect 72 71 120 636
rect 168 120 216 685
rect 168 80 172 120
rect 212 80 216 120
rect 168 71 216 80
<< labels >>
rlabel metal1 0 712 288 800 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 288 44 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 72 71 120 685 0 VDD
port 1 nsew power bidirectional
rlabel metal4 168 71 216 685 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 288 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -14 352 302 720
<< end >>
