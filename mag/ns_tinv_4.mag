magic
# written by gen/make_cell.tcl from gen/cells/ns_tinv_4.tcl and template/sg13g2.tmpl
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -48 350 1200 834
<< nmos >>
rect 98 96 124 288
rect 302 96 328 244
rect 404 96 430 244
rect 506 96 532 244
rect 608 96 634 244
rect 710 96 736 244
rect 812 96 838 244
rect 914 96 940 244
rect 1016 96 1042 244
<< pmos >>
rect 98 432 124 660
rect 302 460 328 660
rect 404 460 430 660
rect 506 460 532 660
rect 608 460 634 660
rect 710 460 736 660
rect 812 460 838 660
rect 914 460 940 660
rect 1016 460 1042 660
<< ndiff >>
rect 30 274 98 288
rect 30 110 44 274
rect 76 110 98 274
rect 30 96 98 110
rect 124 230 192 288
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
rect 532 162 608 244
rect 532 110 554 162
rect 586 110 608 162
rect 532 96 608 110
rect 634 230 710 244
rect 634 110 656 230
rect 688 110 710 230
rect 634 96 710 110
rect 736 230 812 244
rect 736 178 758 230
rect 790 178 812 230
rect 736 96 812 178
rect 838 230 914 244
rect 838 110 860 230
rect 892 110 914 230
rect 838 96 914 110
rect 940 230 1016 244
rect 940 178 962 230
rect 994 178 1016 230
rect 940 96 1016 178
rect 1042 230 1110 244
rect 1042 110 1064 230
rect 1096 110 1110 230
rect 1042 96 1110 110
<< pdiff >>
rect 30 646 98 660
rect 30 446 44 646
rect 76 446 98 646
rect 30 432 98 446
rect 124 646 192 660
rect 124 474 146 646
rect 178 474 192 646
rect 124 432 192 474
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
rect 532 646 608 660
rect 532 542 554 646
rect 586 542 608 646
rect 532 460 608 542
rect 634 646 710 660
rect 634 474 656 646
rect 688 474 710 646
rect 634 460 710 474
rect 736 578 812 660
rect 736 474 758 578
rect 790 474 812 578
rect 736 460 812 474
rect 838 646 914 660
rect 838 474 860 646
rect 892 474 914 646
rect 838 460 914 474
rect 940 578 1016 660
rect 940 474 962 578
rect 994 474 1016 578
rect 940 460 1016 474
rect 1042 646 1110 660
rect 1042 474 1064 646
rect 1096 474 1110 646
rect 1042 460 1110 474
<< ndiffc >>
rect 44 110 76 274
rect 146 110 178 230
rect 248 110 280 230
rect 350 110 382 162
rect 452 110 484 230
rect 554 110 586 162
rect 656 110 688 230
rect 758 178 790 230
rect 860 110 892 230
rect 962 178 994 230
rect 1064 110 1096 230
<< pdiffc >>
rect 44 446 76 646
rect 146 474 178 646
rect 248 474 280 646
rect 350 542 382 646
rect 452 474 484 646
rect 554 542 586 646
rect 656 474 688 646
rect 758 474 790 578
rect 860 474 892 646
rect 962 474 994 578
rect 1064 474 1096 646
<< psubdiff >>
rect 0 16 1152 30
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
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1152 16
rect 0 -30 1152 -16
<< nsubdiff >>
rect 0 772 1152 786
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
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1152 772
rect 0 726 1152 740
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
rect 992 -16 1024 16
rect 1088 -16 1120 16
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
rect 992 740 1024 772
rect 1088 740 1120 772
<< poly >>
rect 98 660 124 696
rect 302 660 328 696
rect 404 660 430 696
rect 506 660 532 696
rect 608 660 634 696
rect 710 660 736 696
rect 812 660 838 696
rect 914 660 940 696
rect 1016 660 1042 696
rect 98 418 124 432
rect 302 418 328 460
rect 404 418 430 460
rect 98 404 158 418
rect 98 372 112 404
rect 144 372 158 404
rect 98 358 158 372
rect 302 404 430 418
rect 302 372 350 404
rect 382 372 430 404
rect 302 358 430 372
rect 506 418 532 460
rect 608 418 634 460
rect 710 418 736 460
rect 812 418 838 460
rect 914 418 940 460
rect 1016 418 1042 460
rect 506 404 634 418
rect 506 372 554 404
rect 586 372 634 404
rect 506 358 634 372
rect 676 404 838 418
rect 676 372 690 404
rect 722 372 838 404
rect 676 358 838 372
rect 880 404 1042 418
rect 880 372 894 404
rect 926 372 1042 404
rect 880 358 1042 372
rect 98 288 124 358
rect 302 308 430 322
rect 302 276 350 308
rect 382 276 430 308
rect 302 262 430 276
rect 302 244 328 262
rect 404 244 430 262
rect 506 308 634 322
rect 506 276 554 308
rect 586 276 634 308
rect 506 262 634 276
rect 506 244 532 262
rect 608 244 634 262
rect 710 244 736 358
rect 812 244 838 358
rect 914 244 940 358
rect 1016 244 1042 358
rect 98 60 124 96
rect 302 60 328 96
rect 404 60 430 96
rect 506 60 532 96
rect 608 60 634 96
rect 710 60 736 96
rect 812 60 838 96
rect 914 60 940 96
rect 1016 60 1042 96
<< polycont >>
rect 112 372 144 404
rect 350 372 382 404
rect 554 372 586 404
rect 690 372 722 404
rect 894 372 926 404
rect 350 276 382 308
rect 554 276 586 308
<< metal1 >>
rect 0 772 1152 800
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
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1152 772
rect 0 712 1152 740
rect 44 646 76 656
rect 146 646 178 712
rect 146 464 178 474
rect 248 646 280 656
rect 350 646 382 712
rect 350 532 382 542
rect 452 646 484 656
rect 280 474 452 496
rect 554 646 586 712
rect 554 532 586 542
rect 656 646 1096 656
rect 484 474 656 496
rect 688 624 860 646
rect 753 579 795 588
rect 753 539 754 579
rect 794 539 795 579
rect 753 530 758 539
rect 248 464 688 474
rect 790 530 795 539
rect 44 308 76 446
rect 112 408 596 414
rect 112 404 172 408
rect 144 372 172 404
rect 112 368 172 372
rect 212 404 596 408
rect 212 372 350 404
rect 382 372 554 404
rect 586 372 596 404
rect 212 368 596 372
rect 112 362 596 368
rect 680 408 722 417
rect 680 368 681 408
rect 721 404 722 408
rect 721 368 722 372
rect 680 327 722 368
rect 44 276 350 308
rect 382 276 554 308
rect 586 276 596 308
rect 44 274 76 276
rect 44 100 76 110
rect 146 230 178 240
rect 146 44 178 110
rect 248 230 688 240
rect 280 208 452 230
rect 248 100 280 110
rect 350 162 382 172
rect 350 44 382 110
rect 484 208 656 230
rect 452 100 484 110
rect 554 162 586 172
rect 554 44 586 110
rect 758 230 790 474
rect 892 624 1064 646
rect 957 579 999 588
rect 957 539 958 579
rect 998 539 999 579
rect 957 530 962 539
rect 860 464 892 474
rect 994 530 999 539
rect 884 408 926 417
rect 884 368 885 408
rect 925 404 926 408
rect 925 368 926 372
rect 884 327 926 368
rect 758 168 790 178
rect 860 230 892 240
rect 688 110 860 132
rect 962 230 994 474
rect 1064 464 1096 474
rect 962 168 994 178
rect 1064 230 1096 240
rect 892 110 1064 132
rect 656 100 1096 110
rect 0 16 1152 44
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
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1152 16
rect 0 -44 1152 -16
<< via1 >>
rect 754 578 794 579
rect 754 539 758 578
rect 758 539 790 578
rect 790 539 794 578
rect 172 368 212 408
rect 681 404 721 408
rect 681 372 690 404
rect 690 372 721 404
rect 681 368 721 372
rect 958 578 998 579
rect 958 539 962 578
rect 962 539 994 578
rect 994 539 998 578
rect 885 404 925 408
rect 885 372 894 404
rect 894 372 925 404
rect 885 368 925 372
<< metal2 >>
rect 754 579 998 608
rect 794 568 958 579
rect 754 530 794 539
rect 958 530 998 539
rect 172 408 212 460
rect 681 408 721 417
rect 163 368 172 408
rect 212 368 221 408
rect 172 316 212 368
rect 681 188 721 368
rect 885 408 925 417
rect 885 188 925 368
rect 681 148 925 188
<< via2 >>
rect 172 368 212 408
<< metal3 >>
rect 172 408 212 694
rect 163 368 172 408
rect 212 368 221 408
rect 172 62 212 368
<< labels >>
rlabel metal2 754 568 998 608 0 Z
port 1 nsew signal output
rlabel metal2 681 148 925 188 0 A
port 2 nsew signal input
rlabel metal3 172 62 212 694 0 TE_B
port 3 nsew signal input
rlabel metal1 0 712 1152 800 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 -44 1152 44 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1152 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -14 352 1166 720
<< end >>
