magic
# written by gen/make_cell.tcl from gen/cells/ns_mux2_tg_1.tcl and template/sg13g2.tmpl
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -48 350 1008 834
<< nmos >>
rect 98 96 124 196
rect 309 96 335 196
rect 411 96 437 196
rect 615 96 641 196
rect 819 96 845 244
<< pmos >>
rect 98 412 124 560
rect 309 412 335 560
rect 411 412 437 560
rect 615 412 641 560
rect 819 412 845 636
<< ndiff >>
rect 751 230 819 244
rect 30 182 98 196
rect 30 110 44 182
rect 76 110 98 182
rect 30 96 98 110
rect 124 182 199 196
rect 124 110 153 182
rect 185 110 199 182
rect 124 96 199 110
rect 241 182 309 196
rect 241 110 255 182
rect 287 110 309 182
rect 241 96 309 110
rect 335 182 411 196
rect 335 110 357 182
rect 389 110 411 182
rect 335 96 411 110
rect 437 182 505 196
rect 437 110 459 182
rect 491 110 505 182
rect 437 96 505 110
rect 547 182 615 196
rect 547 110 561 182
rect 593 110 615 182
rect 547 96 615 110
rect 641 182 709 196
rect 641 110 663 182
rect 695 110 709 182
rect 641 96 709 110
rect 751 110 765 230
rect 797 110 819 230
rect 751 96 819 110
rect 845 230 913 244
rect 845 110 867 230
rect 899 110 913 230
rect 845 96 913 110
<< pdiff >>
rect 751 622 819 636
rect 30 546 98 560
rect 30 426 44 546
rect 76 426 98 546
rect 30 412 98 426
rect 124 546 199 560
rect 124 426 153 546
rect 185 426 199 546
rect 124 412 199 426
rect 241 546 309 560
rect 241 426 255 546
rect 287 426 309 546
rect 241 412 309 426
rect 335 546 411 560
rect 335 426 357 546
rect 389 426 411 546
rect 335 412 411 426
rect 437 546 505 560
rect 437 426 459 546
rect 491 426 505 546
rect 437 412 505 426
rect 547 546 615 560
rect 547 426 561 546
rect 593 426 615 546
rect 547 412 615 426
rect 641 546 709 560
rect 641 426 663 546
rect 695 426 709 546
rect 641 412 709 426
rect 751 426 765 622
rect 797 426 819 622
rect 751 412 819 426
rect 845 622 913 636
rect 845 426 867 622
rect 899 426 913 622
rect 845 412 913 426
<< ndiffc >>
rect 44 110 76 182
rect 153 110 185 182
rect 255 110 287 182
rect 357 110 389 182
rect 459 110 491 182
rect 561 110 593 182
rect 663 110 695 182
rect 765 110 797 230
rect 867 110 899 230
<< pdiffc >>
rect 44 426 76 546
rect 153 426 185 546
rect 255 426 287 546
rect 357 426 389 546
rect 459 426 491 546
rect 561 426 593 546
rect 663 426 695 546
rect 765 426 797 622
rect 867 426 899 622
<< psubdiff >>
rect 0 16 960 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 960 16
rect 0 -30 960 -16
<< nsubdiff >>
rect 0 772 960 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 960 772
rect 0 726 960 740
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
rect 800 -16 832 16
rect 896 -16 928 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 320 740 352 772
rect 416 740 448 772
rect 512 740 544 772
rect 608 740 640 772
rect 704 740 736 772
rect 800 740 832 772
rect 896 740 928 772
<< poly >>
rect 394 624 454 638
rect 819 636 845 672
rect 98 560 124 596
rect 309 560 335 596
rect 394 592 408 624
rect 440 592 454 624
rect 394 578 454 592
rect 411 560 437 578
rect 615 560 641 596
rect 98 366 124 412
rect 309 366 335 412
rect 71 352 131 366
rect 71 320 85 352
rect 117 320 131 352
rect 71 306 131 320
rect 275 352 335 366
rect 275 320 289 352
rect 321 320 335 352
rect 275 306 335 320
rect 98 196 124 306
rect 309 196 335 306
rect 411 196 437 412
rect 615 366 641 412
rect 819 366 845 412
rect 581 352 641 366
rect 581 320 595 352
rect 627 320 641 352
rect 581 306 641 320
rect 780 352 845 366
rect 780 320 794 352
rect 826 320 845 352
rect 780 306 845 320
rect 615 196 641 306
rect 819 244 845 306
rect 98 60 124 96
rect 309 60 335 96
rect 411 60 437 96
rect 615 60 641 96
rect 819 60 845 96
<< polycont >>
rect 408 592 440 624
rect 85 320 117 352
rect 289 320 321 352
rect 595 320 627 352
rect 794 320 826 352
<< metal1 >>
rect 0 772 960 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 960 772
rect 0 712 960 740
rect 44 546 76 712
rect 44 416 76 426
rect 153 592 408 624
rect 440 592 450 624
rect 153 546 185 592
rect 255 546 287 556
rect 250 524 255 533
rect 357 546 389 556
rect 287 524 292 533
rect 250 484 251 524
rect 291 484 292 524
rect 250 475 255 484
rect 75 352 117 362
rect 75 320 85 352
rect 75 301 117 320
rect 75 261 76 301
rect 116 261 117 301
rect 75 252 117 261
rect 44 182 76 192
rect 44 44 76 110
rect 153 182 185 426
rect 287 475 292 484
rect 255 416 287 426
rect 459 546 491 556
rect 250 352 321 362
rect 250 320 289 352
rect 250 301 321 320
rect 250 261 251 301
rect 291 261 321 301
rect 250 252 321 261
rect 357 352 389 426
rect 446 440 459 441
rect 561 546 593 712
rect 765 622 797 712
rect 491 440 504 441
rect 446 400 455 440
rect 495 400 504 440
rect 561 416 593 426
rect 663 546 695 556
rect 446 399 504 400
rect 595 352 627 362
rect 357 320 595 352
rect 250 188 292 197
rect 250 148 251 188
rect 291 148 292 188
rect 250 139 255 148
rect 153 100 185 110
rect 287 139 292 148
rect 357 182 389 320
rect 595 310 627 320
rect 663 352 695 426
rect 765 416 797 426
rect 867 622 899 632
rect 867 365 899 426
rect 794 352 826 362
rect 663 320 794 352
rect 255 100 287 110
rect 357 100 389 110
rect 459 272 606 273
rect 459 232 557 272
rect 597 232 606 272
rect 459 231 606 232
rect 459 182 491 231
rect 459 100 491 110
rect 561 182 593 192
rect 561 44 593 110
rect 663 182 695 320
rect 794 310 826 320
rect 862 356 904 365
rect 862 316 863 356
rect 903 316 904 356
rect 862 307 904 316
rect 663 100 695 110
rect 765 230 797 240
rect 765 44 797 110
rect 867 230 899 307
rect 867 100 899 110
rect 0 16 960 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 960 16
rect 0 -44 960 -16
<< via1 >>
rect 251 484 255 524
rect 255 484 287 524
rect 287 484 291 524
rect 76 261 116 301
rect 251 261 291 301
rect 455 426 459 440
rect 459 426 491 440
rect 491 426 495 440
rect 455 400 495 426
rect 251 182 291 188
rect 251 148 255 182
rect 255 148 287 182
rect 287 148 291 182
rect 557 232 597 272
rect 863 316 903 356
<< metal2 >>
rect 251 524 291 533
rect 291 484 597 524
rect 251 475 291 484
rect 446 400 455 440
rect 495 400 504 440
rect 76 301 116 310
rect 251 301 291 310
rect 116 261 251 301
rect 76 252 116 261
rect 251 252 291 261
rect 251 188 291 197
rect 455 188 495 400
rect 557 272 597 484
rect 863 356 903 365
rect 759 316 863 356
rect 863 307 903 316
rect 548 232 557 272
rect 597 232 606 272
rect 291 148 495 188
rect 251 139 291 148
<< via2 >>
rect 76 261 116 301
<< metal3 >>
rect 76 301 116 694
rect 76 62 116 261
<< labels >>
rlabel metal2 759 316 903 356 0 X
port 1 nsew signal output
rlabel metal2 251 484 597 524 0 A0
port 2 nsew signal input
rlabel metal2 251 148 495 188 0 A1
port 3 nsew signal input
rlabel metal3 76 62 116 694 0 S
port 4 nsew signal input
rlabel metal1 0 712 960 800 0 VDD
port 5 nsew power bidirectional
rlabel metal1 0 -44 960 44 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 960 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -14 352 974 720
<< end >>
