magic
tech sky130A
magscale 1 2
timestamp 1766102400
<< nwell >>
rect 353 261 659 505
<< nmoslvt >>
rect 491 47 521 177
rect 675 47 705 177
rect 491 911 521 1041
rect 675 911 705 1041
<< pmos >>
rect 491 297 521 381
<< ndiff >>
rect 389 47 491 99
rect 521 47 675 99
rect 705 47 807 99
rect 389 99 397 133
rect 431 99 491 133
rect 521 99 581 133
rect 615 99 675 133
rect 705 99 765 133
rect 799 99 807 133
rect 389 133 491 177
rect 521 133 675 177
rect 705 133 807 177
rect 389 911 491 955
rect 521 911 675 955
rect 705 911 807 955
rect 389 955 397 989
rect 431 955 491 989
rect 521 955 581 989
rect 615 955 675 989
rect 705 955 765 989
rect 799 955 807 989
rect 389 989 491 1041
rect 521 989 675 1041
rect 705 989 807 1041
<< pdiff >>
rect 389 297 491 322
rect 521 297 623 322
rect 389 322 397 356
rect 431 322 491 356
rect 521 322 581 356
rect 615 322 623 356
rect 389 356 491 381
rect 521 356 623 381
<< ndiffc >>
rect 397 99 431 133
rect 581 99 615 133
rect 765 99 799 133
rect 397 955 431 989
rect 581 955 615 989
rect 765 955 799 989
<< pdiffc >>
rect 397 322 431 356
rect 581 322 615 356
<< psubdiff >>
rect 29 63 63 88
rect 29 122 63 147
rect 29 941 63 966
rect 29 1000 63 1025
<< nsubdiff >>
rect 464 435 489 469
rect 523 435 548 469
<< psubdiffcont >>
rect 29 88 63 122
rect 29 966 63 1000
<< nsubdiffcont >>
rect 489 435 523 469
<< poly >>
rect 491 21 521 47
rect 675 21 705 47
rect 491 177 521 205
rect 675 177 705 217
rect 473 205 539 215
rect 473 215 489 249
rect 523 215 539 217
rect 523 217 705 247
rect 523 247 539 249
rect 473 249 539 259
rect 491 259 521 297
rect 491 381 521 407
rect 473 829 539 839
rect 473 839 489 873
rect 523 839 539 841
rect 523 841 705 871
rect 523 871 539 873
rect 675 871 705 911
rect 473 873 539 883
rect 491 883 521 911
rect 491 1041 521 1067
rect 675 1041 705 1067
<< polycont >>
rect 489 215 523 249
rect 489 839 523 873
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1012 17
rect 29 17 63 88
rect 397 17 431 99
rect 765 17 799 99
rect 581 83 615 99
rect 29 122 63 138
rect 397 133 431 149
rect 581 133 615 322
rect 765 133 799 149
rect 489 199 523 215
rect 489 249 523 435
rect 397 306 431 322
rect 397 356 431 527
rect 581 356 615 955
rect 489 469 523 839
rect 489 873 523 889
rect 397 939 431 955
rect 765 939 799 955
rect 29 950 63 966
rect 397 989 431 1071
rect 581 989 615 1005
rect 765 989 799 1071
rect 29 1000 63 1071
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 765 1105
rect 799 1071 857 1105
rect 891 1071 949 1105
rect 983 1071 1012 1105
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 397 527 431 561
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 489 1071 523 1105
rect 581 1071 615 1105
rect 673 1071 707 1105
rect 765 1071 799 1105
rect 857 1071 891 1105
rect 949 1071 983 1105
<< metal1 >>
rect 0 -48 1012 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1012 17
rect 0 17 1012 48
rect 0 496 1012 527
rect 0 527 397 561
rect 431 527 1012 561
rect 0 561 1012 592
rect 0 1040 1012 1071
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 765 1105
rect 799 1071 857 1105
rect 891 1071 949 1105
rect 983 1071 1012 1105
rect 0 1105 1012 1136
<< labels >>
flabel locali s 489 221 523 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 581 221 615 255 0 FreeSans 200 0 0 0 Y
port 4 nsew signal output
flabel metal1 s 0 -48 1012 48 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel metal1 s 0 1040 1012 1136 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel metal1 s 0 496 1012 592 0 FreeSans 200 0 0 0 VPWR
port 3 nsew power bidirectional abutment
rlabel comment s 0 0 0 0 4 zuni.generate
<< properties >>
string FIXED_BBOX 0 0 1012 1088
string LEFclass CORE
string LEFsite zuni_dh
string LEFsymmetry X Y
string MASKHINTS_NSDM 92 -38 1012 203 439 410 573 494 92 885 1012 1126
string MASKHINTS_PSDM 0 38 92 195 0 271 1012 410 0 410 439 494 573 410 1012 494 0 494 1012 817 0 893 92 1050
string MASKHINTS_NPC 0 195 1012 269 0 819 1012 893
string MASKHINTS_LVTN 455 0 741 213 455 875 741 1088
string MASKHINTS_STDCELL 0 0 1012 1088
<< end >>
