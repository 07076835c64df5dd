magic
# written by gen/make_cell.tcl from gen/cells/ns_tinv_1.tcl and template/sg13g2.tmpl
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -48 350 528 834
<< nmos >>
rect 98 96 124 196
rect 200 96 226 244
rect 262 96 288 244
<< pmos >>
rect 98 512 124 660
rect 200 460 226 660
rect 262 460 288 660
<< ndiff >>
rect 146 196 200 244
rect 30 182 98 196
rect 30 110 44 182
rect 76 110 98 182
rect 30 96 98 110
rect 124 182 200 196
rect 124 110 146 182
rect 178 110 200 182
rect 124 96 200 110
rect 226 96 262 244
rect 288 230 395 244
rect 288 110 349 230
rect 381 110 395 230
rect 288 96 395 110
<< pdiff >>
rect 30 646 98 660
rect 30 526 44 646
rect 76 526 98 646
rect 30 512 98 526
rect 124 646 200 660
rect 124 526 146 646
rect 178 526 200 646
rect 124 512 200 526
rect 146 460 200 512
rect 226 460 262 660
rect 288 646 395 660
rect 288 474 349 646
rect 381 474 395 646
rect 288 460 395 474
<< ndiffc >>
rect 44 110 76 182
rect 146 110 178 182
rect 349 110 381 230
<< pdiffc >>
rect 44 526 76 646
rect 146 526 178 646
rect 349 474 381 646
<< psubdiff >>
rect 0 16 480 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 480 16
rect 0 -30 480 -16
<< nsubdiff >>
rect 0 772 480 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 480 772
rect 0 726 480 740
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 320 740 352 772
rect 416 740 448 772
<< poly >>
rect 98 660 124 696
rect 200 660 226 696
rect 262 660 288 696
rect 98 414 124 512
rect 200 414 226 460
rect 98 400 226 414
rect 98 368 112 400
rect 144 368 226 400
rect 98 354 226 368
rect 98 196 124 354
rect 262 318 288 460
rect 166 304 226 318
rect 166 272 180 304
rect 212 272 226 304
rect 166 258 226 272
rect 200 244 226 258
rect 262 304 322 318
rect 262 272 276 304
rect 308 272 322 304
rect 262 258 322 272
rect 262 244 288 258
rect 98 60 124 96
rect 200 60 226 96
rect 262 60 288 96
<< polycont >>
rect 112 368 144 400
rect 180 272 212 304
rect 276 272 308 304
<< metal1 >>
rect 0 772 480 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 480 772
rect 0 712 480 740
rect 44 646 76 656
rect 44 304 76 526
rect 146 646 178 712
rect 349 646 381 656
rect 336 608 349 609
rect 381 608 394 609
rect 336 568 345 608
rect 385 568 394 608
rect 336 567 349 568
rect 146 516 178 526
rect 381 567 394 568
rect 112 404 221 410
rect 112 400 172 404
rect 144 368 172 400
rect 112 364 172 368
rect 212 364 221 404
rect 112 358 221 364
rect 180 304 212 314
rect 44 272 180 304
rect 44 182 76 272
rect 180 262 212 272
rect 276 304 308 314
rect 276 197 308 272
rect 349 230 381 474
rect 44 100 76 110
rect 146 182 178 192
rect 271 188 313 197
rect 271 148 272 188
rect 312 148 313 188
rect 271 139 313 148
rect 146 44 178 110
rect 349 100 381 110
rect 0 16 480 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 480 16
rect 0 -44 480 -16
<< via1 >>
rect 345 568 349 608
rect 349 568 381 608
rect 381 568 385 608
rect 172 364 212 404
rect 272 148 312 188
<< metal2 >>
rect 250 568 345 608
rect 385 568 394 608
rect 172 404 212 456
rect 163 364 172 404
rect 212 364 221 404
rect 172 312 212 364
rect 272 188 312 197
rect 177 148 272 188
rect 312 148 321 188
rect 272 139 312 148
<< via2 >>
rect 172 364 212 404
<< metal3 >>
rect 172 404 212 694
rect 163 364 172 404
rect 212 364 221 404
rect 172 62 212 364
<< labels >>
rlabel metal2 250 568 394 608 0 Z
port 1 nsew signal output
rlabel metal2 177 148 321 188 0 A
port 2 nsew signal input
rlabel metal3 172 62 212 694 0 TE_B
port 3 nsew signal input
rlabel metal1 0 712 480 800 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 -44 480 44 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 480 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -14 352 494 720
<< end >>
