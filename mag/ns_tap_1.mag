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
rect 0 732 288 740
rect 0 712 76 732
rect 75 692 76 712
rect 116 712 288 732
rect 116 692 117 712
rect 75 683 117 692
rect 171 64 213 73
rect 171 44 172 64
rect 0 24 172 44
rect 212 44 213 64
rect 212 24 288 44
rect 0 16 288 24
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 288 16
rect 0 -44 288 -16
<< via1 >>
rect 76 692 116 732
rect 172 24 212 64
<< metal2 >>
rect 76 732 116 827
rect 76 683 116 692
rect 172 64 212 73
rect 172 -71 212 24
<< via2 >>
rect 76 692 116 732
rect 172 24 212 64
<< metal3 >>
rect 76 732 116 827
rect 76 683 116 692
rect 172 64 212 73
rect 172 -71 212 24
<< via3 >>
rect 76 692 116 732
rect 172 24 212 64
<< metal4 >>
rect 72 732 120 756
rect 72 692 76 732
rect 116 692 120 732
rect 72 0 120 692
rect 168 64 216 756
rect 168 24 172 64
rect 212 24 216 64
rect 168 0 216 24
<< labels >>
rlabel metal1 0 712 288 800 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 288 44 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 72 0 120 756 0 VDD
port 1 nsew power bidirectional
rlabel metal4 168 0 216 756 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 288 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD
<< end >>
