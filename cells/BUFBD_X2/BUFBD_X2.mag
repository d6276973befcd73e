magic
tech ihp-sg13g2
timestamp 1797723242
<< checkpaint >>
rect -1052 -706 2396 1724
rect -1000 -1022 2344 -706
<< nwell >>
rect -52 494 1396 724
rect -52 294 198 494
rect 378 90 939 314
rect 1119 294 1396 494
<< hvnmos >>
rect 65 33 125 133
rect 163 33 223 133
rect 1215 33 1275 133
<< hvpmos >>
rect 52 356 102 556
rect 1215 356 1265 556
rect 529 152 579 252
rect 617 152 667 252
rect 705 152 755 252
rect 793 152 843 252
<< hvndiff >>
rect 31 126 65 133
rect 31 45 38 126
rect 54 45 65 126
rect 31 33 65 45
rect 125 126 163 133
rect 125 45 136 126
rect 152 45 163 126
rect 125 33 163 45
rect 223 126 257 133
rect 223 45 234 126
rect 250 45 257 126
rect 223 33 257 45
rect 1181 126 1215 133
rect 1181 45 1188 126
rect 1204 45 1215 126
rect 1181 33 1215 45
rect 1275 126 1309 133
rect 1275 45 1286 126
rect 1302 45 1309 126
rect 1275 33 1309 45
<< hvpdiff >>
rect 18 549 52 556
rect 18 363 25 549
rect 41 363 52 549
rect 18 356 52 363
rect 102 549 136 556
rect 102 363 113 549
rect 129 363 136 549
rect 102 356 136 363
rect 1181 549 1215 556
rect 1181 363 1188 549
rect 1204 363 1215 549
rect 1181 356 1215 363
rect 1265 549 1299 556
rect 1265 363 1276 549
rect 1292 363 1299 549
rect 1265 356 1299 363
rect 495 245 529 252
rect 495 159 502 245
rect 518 159 529 245
rect 495 152 529 159
rect 579 245 617 252
rect 579 159 590 245
rect 606 159 617 245
rect 579 152 617 159
rect 667 245 705 252
rect 667 159 678 245
rect 694 159 705 245
rect 667 152 705 159
rect 755 245 793 252
rect 755 159 766 245
rect 782 159 793 245
rect 755 152 793 159
rect 843 245 877 252
rect 843 159 854 245
rect 870 159 877 245
rect 843 152 877 159
<< hvndiffc >>
rect 38 45 54 126
rect 136 45 152 126
rect 234 45 250 126
rect 1188 45 1204 126
rect 1286 45 1302 126
<< hvpdiffc >>
rect 25 363 41 549
rect 113 363 129 549
rect 1188 363 1204 549
rect 1276 363 1292 549
rect 502 159 518 245
rect 590 159 606 245
rect 678 159 694 245
rect 766 159 782 245
rect 854 159 870 245
<< hvpsubdiff >>
rect 278 225 308 232
rect 278 40 285 225
rect 301 40 308 225
rect 1001 225 1031 232
rect 278 33 308 40
rect 1001 40 1008 225
rect 1024 40 1031 225
rect 1001 33 1031 40
<< hvnsubdiff >>
rect 30 622 90 629
rect 30 606 37 622
rect 83 606 90 622
rect 30 599 90 606
rect 440 245 470 252
rect 440 159 447 245
rect 463 159 470 245
rect 440 152 470 159
<< hvpsubdiffcont >>
rect 285 40 301 225
rect 1008 40 1024 225
<< hvnsubdiffcont >>
rect 37 606 83 622
rect 447 159 463 245
<< poly >>
rect 52 556 102 574
rect 1215 556 1265 574
rect 52 338 102 356
rect 1215 338 1265 356
rect 52 322 183 338
rect 163 285 183 322
rect 1127 286 1157 293
rect 1127 285 1134 286
rect 163 270 1134 285
rect 1150 270 1157 286
rect 163 166 183 270
rect 529 252 579 270
rect 617 252 667 270
rect 705 252 755 270
rect 793 252 843 270
rect 1127 263 1157 270
rect 1233 260 1263 338
rect 65 150 223 166
rect 65 133 125 150
rect 163 133 223 150
rect 1233 244 1240 260
rect 1256 244 1263 260
rect 529 134 579 152
rect 617 134 667 152
rect 705 134 755 152
rect 793 134 843 152
rect 1233 151 1263 244
rect 1215 133 1275 151
rect 65 15 125 33
rect 163 15 223 33
rect 1215 15 1275 33
<< polycont >>
rect 1134 270 1150 286
rect 1240 244 1256 260
<< metal1 >>
rect 0 650 1344 694
rect 37 622 83 650
rect 37 601 83 606
rect 25 549 41 554
rect 25 264 41 363
rect 113 549 129 554
rect 129 430 463 450
rect 113 358 129 363
rect 133 264 155 296
rect 25 248 340 264
rect 38 126 54 131
rect 38 22 54 45
rect 133 126 155 248
rect 285 225 301 230
rect 133 45 136 126
rect 152 45 155 126
rect 133 40 155 45
rect 234 126 250 131
rect 234 22 250 45
rect 324 126 340 248
rect 447 245 463 430
rect 447 154 463 159
rect 502 245 518 650
rect 502 154 518 159
rect 590 245 606 250
rect 590 126 606 159
rect 678 245 694 650
rect 678 154 694 159
rect 766 245 782 250
rect 766 126 782 159
rect 854 245 870 650
rect 1188 549 1204 554
rect 1188 291 1204 363
rect 1276 549 1292 650
rect 1276 358 1292 363
rect 1134 286 1204 291
rect 1150 270 1204 286
rect 1134 265 1204 270
rect 854 154 870 159
rect 1008 225 1024 230
rect 324 110 782 126
rect 285 22 301 40
rect 1188 126 1204 265
rect 1237 260 1259 336
rect 1237 244 1240 260
rect 1256 244 1259 260
rect 1237 168 1259 244
rect 1188 40 1204 45
rect 1286 126 1302 131
rect 1008 22 1024 40
rect 1286 22 1302 45
rect 0 -22 1344 22
<< labels >>
rlabel metal1 1237 168 1259 336 0 A
port 1 nsew signal input
rlabel metal1 133 40 155 296 0 Y
port 2 nsew signal output
rlabel metal1 0 650 1344 694 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -22 1344 22 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1344 672
string generated_by cells/BUFBD_X2/BUFBD_X2.tcl
string LEFclass CORE
string LEFsite FlankHvSite
string LEFsymmetry X Y
string MASKHINTS_HEATRES 378 90 939 314
string MASKHINTS_PSD 0 294 198 596 1119 294 1344 656
string MASKHINTS_THKOX -27 -27 1371 699
<< end >>
