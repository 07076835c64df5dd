magic
# written by gen/make_cell.tcl from gen/cells/ns_mux2i_gdi_1.tcl and template/sg13g2.tmpl
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -48 350 528 834
<< nmos >>
rect 98 96 124 244
rect 302 96 328 244
<< pmos >>
rect 98 412 124 560
rect 302 412 328 560
<< ndiff >>
rect 30 230 98 244
rect 30 110 44 230
rect 76 110 98 230
rect 30 96 98 110
rect 124 230 192 244
rect 124 110 146 230
rect 178 110 192 230
rect 124 96 192 110
rect 234 230 302 244
rect 234 110 248 230
rect 280 110 302 230
rect 234 96 302 110
rect 328 230 450 244
rect 328 110 404 230
rect 436 110 450 230
rect 328 96 450 110
<< pdiff >>
rect 30 546 98 560
rect 30 426 44 546
rect 76 426 98 546
rect 30 412 98 426
rect 124 546 192 560
rect 124 426 146 546
rect 178 426 192 546
rect 124 412 192 426
rect 234 546 302 560
rect 234 426 248 546
rect 280 426 302 546
rect 234 412 302 426
rect 328 546 450 560
rect 328 426 404 546
rect 436 426 450 546
rect 328 412 450 426
<< ndiffc >>
rect 44 110 76 230
rect 146 110 178 230
rect 248 110 280 230
rect 404 110 436 230
<< pdiffc >>
rect 44 426 76 546
rect 146 426 178 546
rect 248 426 280 546
rect 404 426 436 546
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
rect 98 560 124 596
rect 302 560 328 596
rect 98 380 124 412
rect 302 380 328 412
rect 54 366 124 380
rect 54 334 68 366
rect 100 334 124 366
rect 54 320 124 334
rect 285 366 345 380
rect 285 334 299 366
rect 331 334 345 366
rect 285 320 345 334
rect 98 244 124 320
rect 302 244 328 320
rect 98 60 124 96
rect 302 60 328 96
<< polycont >>
rect 68 334 100 366
rect 299 334 331 366
<< metal1 >>
rect 0 772 480 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 480 772
rect 0 712 480 740
rect 44 546 76 556
rect 39 524 44 533
rect 146 546 178 556
rect 76 524 81 533
rect 39 484 40 524
rect 80 484 81 524
rect 39 475 44 484
rect 76 475 81 484
rect 44 416 76 426
rect 20 371 62 379
rect 20 370 110 371
rect 20 330 21 370
rect 61 366 110 370
rect 61 334 68 366
rect 100 334 110 366
rect 61 330 110 334
rect 20 329 110 330
rect 146 366 178 426
rect 248 546 280 712
rect 248 416 280 426
rect 404 546 436 556
rect 146 334 299 366
rect 331 334 341 366
rect 404 365 436 426
rect 399 356 441 365
rect 20 321 62 329
rect 44 230 76 240
rect 39 188 44 197
rect 146 230 178 334
rect 399 316 400 356
rect 440 316 441 356
rect 399 307 441 316
rect 76 188 81 197
rect 39 148 40 188
rect 80 148 81 188
rect 39 139 44 148
rect 76 139 81 148
rect 44 100 76 110
rect 146 100 178 110
rect 248 230 280 240
rect 248 44 280 110
rect 404 230 436 307
rect 404 100 436 110
rect 0 16 480 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 480 16
rect 0 -44 480 -16
<< via1 >>
rect 40 484 44 524
rect 44 484 76 524
rect 76 484 80 524
rect 21 330 61 370
rect 400 316 440 356
rect 40 148 44 188
rect 44 148 76 188
rect 76 148 80 188
<< metal2 >>
rect 40 524 80 533
rect 80 484 184 524
rect 40 475 80 484
rect 21 370 116 422
rect 61 330 76 370
rect 400 356 440 365
rect 21 278 116 330
rect 296 316 400 356
rect 400 307 440 316
rect 40 188 80 197
rect 80 148 184 188
rect 40 139 80 148
<< via2 >>
rect 76 330 116 370
<< metal3 >>
rect 76 370 116 694
rect 76 62 116 330
<< labels >>
rlabel metal2 296 316 440 356 0 Y
port 1 nsew signal output
rlabel metal2 40 484 184 524 0 A0
port 2 nsew signal input
rlabel metal2 40 148 184 188 0 A1
port 3 nsew signal input
rlabel metal3 76 62 116 694 0 S
port 4 nsew signal input
rlabel metal1 0 712 480 800 0 VDD
port 5 nsew power bidirectional
rlabel metal1 0 -44 480 44 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 480 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -14 352 494 720
<< end >>
