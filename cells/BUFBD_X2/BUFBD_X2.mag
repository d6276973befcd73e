magic
tech ihp-sg13g2
timestamp 1797721478
<< checkpaint >>
rect -1052 -706 2396 1724
rect -1000 -1022 2344 -706
<< nwell >>
rect -52 494 1396 724
rect -52 294 192 494
rect 372 90 933 314
rect 1113 294 1396 494
<< hvnmos >>
rect 65 33 125 133
rect 163 33 223 133
rect 1209 33 1269 133
<< hvpmos >>
rect 46 356 96 556
rect 1209 356 1259 556
rect 523 152 573 252
rect 611 152 661 252
rect 699 152 749 252
rect 787 152 837 252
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
rect 1175 126 1209 133
rect 1175 45 1182 126
rect 1198 45 1209 126
rect 1175 33 1209 45
rect 1269 126 1303 133
rect 1269 45 1280 126
rect 1296 45 1303 126
rect 1269 33 1303 45
<< hvpdiff >>
rect 12 549 46 556
rect 12 363 19 549
rect 35 363 46 549
rect 12 356 46 363
rect 96 549 130 556
rect 96 363 107 549
rect 123 363 130 549
rect 96 356 130 363
rect 1175 549 1209 556
rect 1175 363 1182 549
rect 1198 363 1209 549
rect 1175 356 1209 363
rect 1259 549 1293 556
rect 1259 363 1270 549
rect 1286 363 1293 549
rect 1259 356 1293 363
rect 489 245 523 252
rect 489 159 496 245
rect 512 159 523 245
rect 489 152 523 159
rect 573 245 611 252
rect 573 159 584 245
rect 600 159 611 245
rect 573 152 611 159
rect 661 245 699 252
rect 661 159 672 245
rect 688 159 699 245
rect 661 152 699 159
rect 749 245 787 252
rect 749 159 760 245
rect 776 159 787 245
rect 749 152 787 159
rect 837 245 871 252
rect 837 159 848 245
rect 864 159 871 245
rect 837 152 871 159
<< hvndiffc >>
rect 38 45 54 126
rect 136 45 152 126
rect 234 45 250 126
rect 1182 45 1198 126
rect 1280 45 1296 126
<< hvpdiffc >>
rect 19 363 35 549
rect 107 363 123 549
rect 1182 363 1198 549
rect 1270 363 1286 549
rect 496 159 512 245
rect 584 159 600 245
rect 672 159 688 245
rect 760 159 776 245
rect 848 159 864 245
<< hvpsubdiff >>
rect 278 225 308 232
rect 278 40 285 225
rect 301 40 308 225
rect 278 33 308 40
<< hvnsubdiff >>
rect 30 622 90 629
rect 30 606 37 622
rect 83 606 90 622
rect 30 599 90 606
rect 434 245 464 252
rect 434 159 441 245
rect 457 159 464 245
rect 434 152 464 159
<< hvpsubdiffcont >>
rect 285 40 301 225
<< hvnsubdiffcont >>
rect 37 606 83 622
rect 441 159 457 245
<< poly >>
rect 46 556 96 574
rect 1209 556 1259 574
rect 46 338 96 356
rect 1209 340 1259 356
rect 1209 338 1263 340
rect 46 322 183 338
rect 163 285 183 322
rect 1121 286 1151 293
rect 1121 285 1128 286
rect 163 270 1128 285
rect 1144 270 1151 286
rect 163 166 183 270
rect 523 252 573 270
rect 611 252 661 270
rect 699 252 749 270
rect 787 252 837 270
rect 1121 263 1151 270
rect 1233 260 1263 338
rect 65 150 223 166
rect 65 133 125 150
rect 163 133 223 150
rect 1233 244 1240 260
rect 1256 244 1263 260
rect 523 134 573 152
rect 611 134 661 152
rect 699 134 749 152
rect 787 134 837 152
rect 1233 151 1263 244
rect 1209 133 1269 151
rect 65 15 125 33
rect 163 15 223 33
rect 1209 15 1269 33
<< polycont >>
rect 1128 270 1144 286
rect 1240 244 1256 260
<< metal1 >>
rect 0 650 1344 694
rect 37 622 83 650
rect 37 601 83 606
rect 19 549 35 554
rect 19 264 35 363
rect 107 549 123 554
rect 123 430 457 450
rect 107 358 123 363
rect 133 264 155 296
rect 19 248 340 264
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
rect 441 245 457 430
rect 441 154 457 159
rect 496 245 512 650
rect 496 154 512 159
rect 584 245 600 250
rect 584 126 600 159
rect 672 245 688 650
rect 672 154 688 159
rect 760 245 776 250
rect 760 126 776 159
rect 848 245 864 650
rect 1182 549 1198 554
rect 1182 291 1198 363
rect 1270 549 1286 650
rect 1270 358 1286 363
rect 1128 286 1198 291
rect 1144 270 1198 286
rect 1128 265 1198 270
rect 848 154 864 159
rect 324 110 776 126
rect 1182 126 1198 265
rect 1237 260 1259 336
rect 1237 244 1240 260
rect 1256 244 1259 260
rect 1237 168 1259 244
rect 1182 40 1198 45
rect 1280 126 1296 131
rect 285 22 301 40
rect 1280 22 1296 45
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
string MASKHINTS_HEATRES 372 90 933 314
string MASKHINTS_PSD 0 294 192 596 1113 294 1344 656
string MASKHINTS_THKOX -27 -27 1371 699
<< end >>
