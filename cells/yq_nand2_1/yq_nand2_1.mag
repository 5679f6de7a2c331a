magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797547856
<< checkpaint >>
rect -2200 -2200 4120 2956
<< nwell >>
rect -48 350 1968 834
<< nmos >>
rect 401 96 427 244
rect 503 96 529 244
rect 605 96 631 244
rect 707 96 733 244
rect 1081 96 1107 244
rect 1183 96 1209 244
rect 1285 96 1311 244
rect 1591 96 1617 244
rect 1693 96 1719 244
rect 1795 96 1821 244
<< pmos >>
rect 95 436 121 660
rect 197 436 223 660
rect 401 436 427 660
rect 503 436 529 660
rect 877 436 903 660
rect 979 436 1005 660
rect 1081 436 1107 660
rect 1387 436 1413 660
rect 1489 436 1515 660
rect 1591 436 1617 660
<< ndiff >>
rect 333 220 401 244
rect 333 120 347 220
rect 379 120 401 220
rect 333 96 401 120
rect 427 220 503 244
rect 427 120 449 220
rect 481 120 503 220
rect 427 96 503 120
rect 529 220 605 244
rect 529 120 551 220
rect 583 120 605 220
rect 529 96 605 120
rect 631 220 707 244
rect 631 120 653 220
rect 685 120 707 220
rect 631 96 707 120
rect 733 220 801 244
rect 733 120 755 220
rect 787 120 801 220
rect 733 96 801 120
rect 1013 220 1081 244
rect 1013 120 1027 220
rect 1059 120 1081 220
rect 1013 96 1081 120
rect 1107 220 1183 244
rect 1107 120 1129 220
rect 1161 120 1183 220
rect 1107 96 1183 120
rect 1209 220 1285 244
rect 1209 120 1231 220
rect 1263 120 1285 220
rect 1209 96 1285 120
rect 1311 220 1379 244
rect 1311 120 1333 220
rect 1365 120 1379 220
rect 1311 96 1379 120
rect 1523 220 1591 244
rect 1523 120 1537 220
rect 1569 120 1591 220
rect 1523 96 1591 120
rect 1617 220 1693 244
rect 1617 120 1639 220
rect 1671 120 1693 220
rect 1617 96 1693 120
rect 1719 220 1795 244
rect 1719 120 1741 220
rect 1773 120 1795 220
rect 1719 96 1795 120
rect 1821 220 1889 244
rect 1821 120 1843 220
rect 1875 120 1889 220
rect 1821 96 1889 120
<< pdiff >>
rect 27 632 95 660
rect 27 464 41 632
rect 73 464 95 632
rect 27 436 95 464
rect 121 632 197 660
rect 121 464 143 632
rect 175 464 197 632
rect 121 436 197 464
rect 223 632 291 660
rect 223 464 245 632
rect 277 464 291 632
rect 223 436 291 464
rect 333 632 401 660
rect 333 464 347 632
rect 379 464 401 632
rect 333 436 401 464
rect 427 632 503 660
rect 427 464 449 632
rect 481 464 503 632
rect 427 436 503 464
rect 529 632 597 660
rect 529 464 551 632
rect 583 464 597 632
rect 529 436 597 464
rect 809 632 877 660
rect 809 464 823 632
rect 855 464 877 632
rect 809 436 877 464
rect 903 632 979 660
rect 903 464 925 632
rect 957 464 979 632
rect 903 436 979 464
rect 1005 632 1081 660
rect 1005 464 1027 632
rect 1059 464 1081 632
rect 1005 436 1081 464
rect 1107 632 1175 660
rect 1107 464 1129 632
rect 1161 464 1175 632
rect 1107 436 1175 464
rect 1319 632 1387 660
rect 1319 464 1333 632
rect 1365 464 1387 632
rect 1319 436 1387 464
rect 1413 632 1489 660
rect 1413 464 1435 632
rect 1467 464 1489 632
rect 1413 436 1489 464
rect 1515 632 1591 660
rect 1515 464 1537 632
rect 1569 464 1591 632
rect 1515 436 1591 464
rect 1617 632 1685 660
rect 1617 464 1639 632
rect 1671 464 1685 632
rect 1617 436 1685 464
<< ndiffc >>
rect 347 120 379 220
rect 449 120 481 220
rect 551 120 583 220
rect 653 120 685 220
rect 755 120 787 220
rect 1027 120 1059 220
rect 1129 120 1161 220
rect 1231 120 1263 220
rect 1333 120 1365 220
rect 1537 120 1569 220
rect 1639 120 1671 220
rect 1741 120 1773 220
rect 1843 120 1875 220
<< pdiffc >>
rect 41 464 73 632
rect 143 464 175 632
rect 245 464 277 632
rect 347 464 379 632
rect 449 464 481 632
rect 551 464 583 632
rect 823 464 855 632
rect 925 464 957 632
rect 1027 464 1059 632
rect 1129 464 1161 632
rect 1333 464 1365 632
rect 1435 464 1467 632
rect 1537 464 1569 632
rect 1639 464 1671 632
<< psubdiff >>
rect 0 16 1920 30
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
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1920 16
rect 0 -30 1920 -16
<< nsubdiff >>
rect 0 772 1920 786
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
rect 1120 740 1184 772
rect 1216 740 1280 772
rect 1312 740 1376 772
rect 1408 740 1472 772
rect 1504 740 1568 772
rect 1600 740 1664 772
rect 1696 740 1760 772
rect 1792 740 1856 772
rect 1888 740 1920 772
rect 0 726 1920 740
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
rect 1184 -16 1216 16
rect 1280 -16 1312 16
rect 1376 -16 1408 16
rect 1472 -16 1504 16
rect 1568 -16 1600 16
rect 1664 -16 1696 16
rect 1760 -16 1792 16
rect 1856 -16 1888 16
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
rect 1184 740 1216 772
rect 1280 740 1312 772
rect 1376 740 1408 772
rect 1472 740 1504 772
rect 1568 740 1600 772
rect 1664 740 1696 772
rect 1760 740 1792 772
rect 1856 740 1888 772
<< poly >>
rect 95 660 121 696
rect 197 660 223 696
rect 401 660 427 696
rect 503 660 529 696
rect 877 660 903 696
rect 979 660 1005 696
rect 1081 660 1107 696
rect 1387 660 1413 696
rect 1489 660 1515 696
rect 1591 660 1617 696
rect 95 422 121 436
rect 197 422 223 436
rect 27 408 291 422
rect 27 376 41 408
rect 73 376 245 408
rect 277 376 291 408
rect 27 362 291 376
rect 401 322 427 436
rect 367 308 427 322
rect 367 276 381 308
rect 413 276 427 308
rect 367 262 427 276
rect 401 244 427 262
rect 503 422 529 436
rect 877 422 903 436
rect 979 422 1005 436
rect 503 408 563 422
rect 503 376 517 408
rect 549 376 563 408
rect 503 362 563 376
rect 809 408 1045 422
rect 809 376 823 408
rect 855 376 999 408
rect 1031 376 1045 408
rect 809 362 1045 376
rect 503 244 529 362
rect 565 308 733 322
rect 565 276 579 308
rect 611 288 733 308
rect 1081 288 1107 436
rect 1387 422 1413 436
rect 1489 422 1515 436
rect 1319 408 1555 422
rect 1319 376 1333 408
rect 1365 376 1509 408
rect 1541 376 1555 408
rect 1319 362 1555 376
rect 611 276 1107 288
rect 565 262 1107 276
rect 1143 308 1379 322
rect 1143 276 1157 308
rect 1189 276 1333 308
rect 1365 288 1379 308
rect 1591 288 1617 436
rect 1365 276 1617 288
rect 1143 262 1617 276
rect 1653 308 1889 322
rect 1653 276 1667 308
rect 1699 276 1843 308
rect 1875 276 1889 308
rect 1653 262 1889 276
rect 605 244 631 262
rect 707 244 733 262
rect 1081 244 1107 262
rect 1183 244 1209 262
rect 1285 244 1311 262
rect 1591 244 1617 262
rect 1693 244 1719 262
rect 1795 244 1821 262
rect 401 60 427 96
rect 503 60 529 96
rect 605 60 631 96
rect 707 60 733 96
rect 1081 60 1107 96
rect 1183 60 1209 96
rect 1285 60 1311 96
rect 1591 60 1617 96
rect 1693 60 1719 96
rect 1795 60 1821 96
<< polycont >>
rect 41 376 73 408
rect 245 376 277 408
rect 381 276 413 308
rect 517 376 549 408
rect 823 376 855 408
rect 999 376 1031 408
rect 579 276 611 308
rect 1333 376 1365 408
rect 1509 376 1541 408
rect 1157 276 1189 308
rect 1333 276 1365 308
rect 1667 276 1699 308
rect 1843 276 1875 308
<< metal1 >>
rect 0 772 1920 800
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
rect 1120 740 1184 772
rect 1216 740 1280 772
rect 1312 740 1376 772
rect 1408 740 1472 772
rect 1504 740 1568 772
rect 1600 740 1664 772
rect 1696 740 1760 772
rect 1792 740 1856 772
rect 1888 740 1920 772
rect 0 712 1920 740
rect 41 632 73 642
rect 41 408 73 464
rect 41 366 73 376
rect 143 632 175 642
rect 143 44 175 464
rect 245 632 277 642
rect 245 418 277 464
rect 347 632 379 712
rect 347 454 379 464
rect 449 632 481 642
rect 449 418 481 464
rect 551 632 583 712
rect 551 454 583 464
rect 245 408 481 418
rect 277 376 481 408
rect 245 366 481 376
rect 517 408 719 418
rect 549 376 719 408
rect 517 366 719 376
rect 449 318 481 366
rect 211 308 413 318
rect 211 276 381 308
rect 211 266 413 276
rect 449 308 611 318
rect 449 276 579 308
rect 449 266 611 276
rect 347 220 379 230
rect 347 44 379 120
rect 449 220 481 230
rect 449 110 481 120
rect 551 220 583 266
rect 551 110 583 120
rect 653 220 685 230
rect 653 110 685 120
rect 755 220 787 712
rect 823 632 855 642
rect 823 408 855 464
rect 823 366 855 376
rect 925 632 957 642
rect 755 110 787 120
rect 925 44 957 464
rect 1027 632 1059 642
rect 1027 418 1059 464
rect 1129 632 1161 712
rect 1129 454 1161 464
rect 999 408 1189 418
rect 1031 376 1189 408
rect 999 308 1189 376
rect 999 276 1157 308
rect 999 266 1189 276
rect 1027 220 1059 230
rect 1027 44 1059 120
rect 1129 220 1161 266
rect 1129 110 1161 120
rect 1231 220 1263 712
rect 1333 632 1365 642
rect 1333 408 1365 464
rect 1333 366 1365 376
rect 1435 632 1467 642
rect 1231 110 1263 120
rect 1333 308 1365 318
rect 1333 220 1365 276
rect 1333 110 1365 120
rect 1435 44 1467 464
rect 1537 632 1569 642
rect 1537 418 1569 464
rect 1639 632 1671 712
rect 1639 454 1671 464
rect 1509 408 1699 418
rect 1541 376 1699 408
rect 1509 308 1699 376
rect 1509 276 1667 308
rect 1509 266 1699 276
rect 1537 220 1569 230
rect 1537 44 1569 120
rect 1639 220 1671 266
rect 1639 110 1671 120
rect 1741 220 1773 712
rect 1741 110 1773 120
rect 1843 308 1875 318
rect 1843 220 1875 276
rect 1843 110 1875 120
rect 0 16 1920 44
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
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1920 16
rect 0 -44 1920 -16
<< labels >>
rlabel metal1 449 266 611 318 0 core
rlabel metal1 449 110 481 230 0 stack
rlabel metal1 653 110 685 230 0 comp
rlabel metal1 999 266 1189 418 0 mid
rlabel metal1 1509 266 1699 418 0 Y
port 1 nsew signal output
rlabel metal1 517 366 719 418 0 A
port 2 nsew signal input
rlabel metal1 211 266 413 318 0 B
port 3 nsew signal input
rlabel metal1 0 712 1920 800 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 -44 1920 44 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1920 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
