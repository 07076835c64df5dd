magic
# written by gen/make_cell.tcl from gen/cells/ns_tinv_2.tcl and template/sg13g2.tmpl
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -48 350 816 834
<< nmos >>
rect 98 96 124 244
rect 302 96 328 244
rect 404 96 430 244
rect 506 96 532 244
rect 608 96 634 244
<< pmos >>
rect 98 460 124 660
rect 302 460 328 660
rect 404 460 430 660
rect 506 460 532 660
rect 608 460 634 660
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
rect 328 162 404 244
rect 328 110 350 162
rect 382 110 404 162
rect 328 96 404 110
rect 430 230 506 244
rect 430 110 452 230
rect 484 110 506 230
rect 430 96 506 110
rect 532 230 608 244
rect 532 178 554 230
rect 586 178 608 230
rect 532 96 608 178
rect 634 230 702 244
rect 634 110 656 230
rect 688 110 702 230
rect 634 96 702 110
<< pdiff >>
rect 30 646 98 660
rect 30 474 44 646
rect 76 474 98 646
rect 30 460 98 474
rect 124 646 192 660
rect 124 474 146 646
rect 178 474 192 646
rect 124 460 192 474
rect 234 646 302 660
rect 234 474 248 646
rect 280 474 302 646
rect 234 460 302 474
rect 328 646 404 660
rect 328 542 350 646
rect 382 542 404 646
rect 328 460 404 542
rect 430 646 506 660
rect 430 474 452 646
rect 484 474 506 646
rect 430 460 506 474
rect 532 578 608 660
rect 532 474 554 578
rect 586 474 608 578
rect 532 460 608 474
rect 634 646 702 660
rect 634 474 656 646
rect 688 474 702 646
rect 634 460 702 474
<< ndiffc >>
rect 44 110 76 230
rect 146 110 178 230
rect 248 110 280 230
rect 350 110 382 162
rect 452 110 484 230
rect 554 178 586 230
rect 656 110 688 230
<< pdiffc >>
rect 44 474 76 646
rect 146 474 178 646
rect 248 474 280 646
rect 350 542 382 646
rect 452 474 484 646
rect 554 474 586 578
rect 656 474 688 646
<< psubdiff >>
rect 0 16 768 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 768 16
rect 0 -30 768 -16
<< nsubdiff >>
rect 0 772 768 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 768 772
rect 0 726 768 740
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 320 740 352 772
rect 416 740 448 772
rect 512 740 544 772
rect 608 740 640 772
rect 704 740 736 772
<< poly >>
rect 98 660 124 696
rect 302 660 328 696
rect 404 660 430 696
rect 506 660 532 696
rect 608 660 634 696
rect 98 418 124 460
rect 302 418 328 460
rect 404 418 430 460
rect 506 418 532 460
rect 608 418 634 460
rect 98 404 158 418
rect 98 372 112 404
rect 144 372 158 404
rect 98 358 158 372
rect 302 404 430 418
rect 302 372 350 404
rect 382 372 430 404
rect 302 358 430 372
rect 472 404 634 418
rect 472 372 486 404
rect 518 372 634 404
rect 472 358 634 372
rect 98 244 124 358
rect 302 308 430 322
rect 302 276 350 308
rect 382 276 430 308
rect 302 262 430 276
rect 302 244 328 262
rect 404 244 430 262
rect 506 244 532 358
rect 608 244 634 358
rect 98 60 124 96
rect 302 60 328 96
rect 404 60 430 96
rect 506 60 532 96
rect 608 60 634 96
<< polycont >>
rect 112 372 144 404
rect 350 372 382 404
rect 486 372 518 404
rect 350 276 382 308
<< metal1 >>
rect 0 772 768 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 768 772
rect 0 712 768 740
rect 44 646 76 656
rect 44 308 76 474
rect 146 646 178 712
rect 146 464 178 474
rect 248 646 280 656
rect 350 646 382 712
rect 350 532 382 542
rect 452 646 688 656
rect 280 474 452 496
rect 484 624 656 646
rect 549 579 591 588
rect 549 539 550 579
rect 590 539 591 579
rect 549 530 554 539
rect 248 464 484 474
rect 586 530 591 539
rect 112 408 392 414
rect 112 404 172 408
rect 144 372 172 404
rect 112 368 172 372
rect 212 404 392 408
rect 212 372 350 404
rect 382 372 392 404
rect 212 368 392 372
rect 112 362 392 368
rect 476 408 518 417
rect 476 368 477 408
rect 517 404 518 408
rect 517 368 518 372
rect 476 327 518 368
rect 44 276 350 308
rect 382 276 392 308
rect 44 230 76 276
rect 44 100 76 110
rect 146 230 178 240
rect 146 44 178 110
rect 248 230 484 240
rect 280 208 452 230
rect 248 100 280 110
rect 350 162 382 172
rect 350 44 382 110
rect 554 230 586 474
rect 656 464 688 474
rect 554 168 586 178
rect 656 230 688 240
rect 484 110 656 132
rect 452 100 688 110
rect 0 16 768 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 768 16
rect 0 -44 768 -16
<< via1 >>
rect 550 578 590 579
rect 550 539 554 578
rect 554 539 586 578
rect 586 539 590 578
rect 172 368 212 408
rect 477 404 517 408
rect 477 372 486 404
rect 486 372 517 404
rect 477 368 517 372
<< metal2 >>
rect 446 579 590 608
rect 446 568 550 579
rect 550 530 590 539
rect 172 408 212 460
rect 477 408 517 417
rect 163 368 172 408
rect 212 368 221 408
rect 172 316 212 368
rect 477 188 517 368
rect 373 148 517 188
<< via2 >>
rect 172 368 212 408
<< metal3 >>
rect 172 408 212 694
rect 163 368 172 408
rect 212 368 221 408
rect 172 62 212 368
<< labels >>
rlabel metal2 446 568 590 608 0 Z
port 1 nsew signal output
rlabel metal2 373 148 517 188 0 A
port 2 nsew signal input
rlabel metal3 172 62 212 694 0 TE_B
port 3 nsew signal input
rlabel metal1 0 712 768 800 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 -44 768 44 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 768 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -14 352 782 720
<< end >>
