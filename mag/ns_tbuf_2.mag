magic
# written by gen/make_cell.tcl from gen/cells/ns_tbuf_2.tcl and template/sg13g2.tmpl
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -48 350 912 834
<< nmos >>
rect 98 188 124 288
rect 200 188 226 288
rect 413 96 439 244
rect 515 96 541 244
rect 617 96 643 244
rect 719 96 745 244
<< pmos >>
rect 98 460 124 660
rect 200 460 226 660
rect 413 460 439 660
rect 515 460 541 660
rect 617 460 643 660
rect 719 460 745 660
<< ndiff >>
rect 30 274 98 288
rect 30 235 44 274
rect 76 235 98 274
rect 30 188 98 235
rect 124 274 200 288
rect 124 202 146 274
rect 178 202 200 274
rect 124 188 200 202
rect 226 274 303 288
rect 226 202 257 274
rect 289 202 303 274
rect 226 188 303 202
rect 345 226 413 244
rect 345 110 359 226
rect 391 110 413 226
rect 345 96 413 110
rect 439 158 515 244
rect 439 110 461 158
rect 493 110 515 158
rect 439 96 515 110
rect 541 230 617 244
rect 541 110 563 230
rect 595 110 617 230
rect 541 96 617 110
rect 643 230 719 244
rect 643 178 665 230
rect 697 178 719 230
rect 643 96 719 178
rect 745 185 813 244
rect 745 110 767 185
rect 799 110 813 185
rect 745 96 813 110
<< pdiff >>
rect 30 646 98 660
rect 30 474 44 646
rect 76 474 98 646
rect 30 460 98 474
rect 124 646 200 660
rect 124 487 146 646
rect 178 487 200 646
rect 124 460 200 487
rect 226 646 303 660
rect 226 474 257 646
rect 289 474 303 646
rect 226 460 303 474
rect 345 646 413 660
rect 345 474 359 646
rect 391 474 413 646
rect 345 460 413 474
rect 439 646 515 660
rect 439 542 461 646
rect 493 542 515 646
rect 439 460 515 542
rect 541 646 617 660
rect 541 474 563 646
rect 595 474 617 646
rect 541 460 617 474
rect 643 646 719 660
rect 643 474 665 646
rect 697 474 719 646
rect 643 460 719 474
rect 745 646 813 660
rect 745 474 767 646
rect 799 474 813 646
rect 745 460 813 474
<< ndiffc >>
rect 44 235 76 274
rect 146 202 178 274
rect 257 202 289 274
rect 359 110 391 226
rect 461 110 493 158
rect 563 110 595 230
rect 665 178 697 230
rect 767 110 799 185
<< pdiffc >>
rect 44 474 76 646
rect 146 487 178 646
rect 257 474 289 646
rect 359 474 391 646
rect 461 542 493 646
rect 563 474 595 646
rect 665 474 697 646
rect 767 474 799 646
<< psubdiff >>
rect 0 16 864 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 864 16
rect 0 -30 864 -16
<< nsubdiff >>
rect 0 772 864 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 864 772
rect 0 726 864 740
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
<< poly >>
rect 98 660 124 696
rect 200 660 226 696
rect 413 660 439 696
rect 515 660 541 696
rect 617 660 643 696
rect 719 660 745 696
rect 98 288 124 460
rect 200 446 226 460
rect 413 446 439 460
rect 515 446 541 460
rect 162 432 541 446
rect 162 400 176 432
rect 208 400 541 432
rect 162 386 541 400
rect 200 288 226 386
rect 617 318 643 460
rect 719 318 745 460
rect 379 304 541 318
rect 379 272 393 304
rect 425 272 541 304
rect 379 258 541 272
rect 413 244 439 258
rect 515 244 541 258
rect 617 304 779 318
rect 617 272 733 304
rect 765 272 779 304
rect 617 258 779 272
rect 617 244 643 258
rect 719 244 745 258
rect 98 174 124 188
rect 64 160 124 174
rect 64 128 78 160
rect 110 128 124 160
rect 200 152 226 188
rect 64 114 124 128
rect 413 60 439 96
rect 515 60 541 96
rect 617 60 643 96
rect 719 60 745 96
<< polycont >>
rect 176 400 208 432
rect 393 272 425 304
rect 733 272 765 304
rect 78 128 110 160
<< metal1 >>
rect 0 772 864 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 864 772
rect 0 712 864 740
rect 44 646 76 656
rect 146 646 178 712
rect 146 477 178 487
rect 257 646 289 656
rect 44 274 76 474
rect 131 440 221 441
rect 131 400 172 440
rect 212 400 221 440
rect 131 399 221 400
rect 257 304 289 474
rect 359 646 391 656
rect 461 646 493 712
rect 461 532 493 542
rect 563 646 595 656
rect 550 524 563 525
rect 665 646 697 656
rect 652 608 665 609
rect 767 646 799 656
rect 697 608 710 609
rect 652 568 661 608
rect 701 568 710 608
rect 652 567 665 568
rect 595 524 608 525
rect 550 496 559 524
rect 391 484 559 496
rect 599 484 608 524
rect 391 474 563 484
rect 595 483 608 484
rect 359 464 595 474
rect 697 567 710 568
rect 754 524 767 525
rect 799 524 812 525
rect 754 484 763 524
rect 803 484 812 524
rect 754 483 767 484
rect 31 272 44 273
rect 146 274 178 284
rect 76 272 89 273
rect 31 232 40 272
rect 80 232 89 272
rect 31 231 89 232
rect 44 225 76 231
rect 52 188 110 189
rect 52 148 61 188
rect 101 160 110 188
rect 52 128 78 148
rect 52 118 110 128
rect 146 44 178 202
rect 257 274 393 304
rect 289 272 393 274
rect 425 272 435 304
rect 563 236 595 240
rect 257 192 289 202
rect 359 230 595 236
rect 359 226 563 230
rect 391 204 563 226
rect 359 100 391 110
rect 461 158 493 168
rect 461 44 493 110
rect 665 230 697 474
rect 799 483 812 484
rect 767 464 799 474
rect 733 304 765 314
rect 765 272 791 273
rect 733 232 742 272
rect 782 232 791 272
rect 733 231 791 232
rect 665 168 697 178
rect 767 185 799 195
rect 595 110 767 132
rect 563 100 799 110
rect 0 16 864 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 864 16
rect 0 -44 864 -16
<< via1 >>
rect 172 432 212 440
rect 172 400 176 432
rect 176 400 208 432
rect 208 400 212 432
rect 661 568 665 608
rect 665 568 697 608
rect 697 568 701 608
rect 559 484 563 524
rect 563 484 595 524
rect 595 484 599 524
rect 763 484 767 524
rect 767 484 799 524
rect 799 484 803 524
rect 40 235 44 272
rect 44 235 76 272
rect 76 235 80 272
rect 40 232 80 235
rect 61 160 101 188
rect 61 148 78 160
rect 78 148 101 160
rect 742 232 782 272
<< metal2 >>
rect 21 568 661 608
rect 701 568 710 608
rect 550 484 559 524
rect 599 484 763 524
rect 803 484 812 524
rect 120 400 172 440
rect 212 400 264 440
rect 31 232 40 272
rect 80 232 742 272
rect 782 232 791 272
rect 52 148 61 188
rect 101 148 843 188
<< via2 >>
rect 172 400 212 440
<< metal3 >>
rect 172 440 212 694
rect 163 400 172 440
rect 212 400 221 440
rect 172 62 212 400
<< labels >>
rlabel metal2 21 568 710 608 0 Z
port 1 nsew signal output
rlabel metal2 52 148 843 188 0 A
port 2 nsew signal input
rlabel metal3 172 62 212 694 0 TE_B
port 3 nsew signal input
rlabel metal1 0 712 864 800 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 -44 864 44 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 864 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -14 352 878 720
<< end >>
