magic
tech sky130A
magscale 1 2
timestamp 1797717681
<< checkpaint >>
rect -1114 1783 1440 1821
rect -1114 1757 1480 1783
rect -1122 1739 1532 1757
rect -1122 1525 1540 1739
rect -1237 1509 1540 1525
rect -1243 -1045 1540 1509
rect -1237 -1061 1540 -1045
rect -1233 -1197 1540 -1061
rect -1233 -1213 1532 -1197
rect -1225 -1239 1480 -1213
rect -1225 -1277 1329 -1239
<< scnmos >>
rect 79 47 109 177
rect 190 47 220 177
<< scpmoshvt >>
rect 190 297 220 497
<< ndiff >>
rect 27 165 79 177
rect 27 131 35 165
rect 69 131 79 165
rect 27 97 79 131
rect 27 63 35 97
rect 69 63 79 97
rect 27 47 79 63
rect 109 47 190 177
rect 220 165 272 177
rect 220 131 230 165
rect 264 131 272 165
rect 220 97 272 131
rect 220 63 230 97
rect 264 63 272 97
rect 220 47 272 63
<< pdiff >>
rect 138 485 190 497
rect 138 451 146 485
rect 180 451 190 485
rect 138 417 190 451
rect 138 383 146 417
rect 180 383 190 417
rect 138 349 190 383
rect 138 315 146 349
rect 180 315 190 349
rect 138 297 190 315
rect 220 479 272 497
rect 220 445 230 479
rect 264 445 272 479
rect 220 411 272 445
rect 220 377 230 411
rect 264 377 272 411
rect 220 343 272 377
rect 220 309 230 343
rect 264 309 272 343
rect 220 297 272 309
<< ndiffc >>
rect 35 131 69 165
rect 35 63 69 97
rect 230 131 264 165
rect 230 63 264 97
<< pdiffc >>
rect 146 451 180 485
rect 146 383 180 417
rect 146 315 180 349
rect 230 445 264 479
rect 230 377 264 411
rect 230 309 264 343
<< poly >>
rect 190 497 220 523
rect 190 265 220 297
rect 23 249 109 265
rect 23 215 33 249
rect 67 215 109 249
rect 23 199 109 215
rect 151 249 220 265
rect 151 215 161 249
rect 195 215 220 249
rect 151 199 220 215
rect 79 177 109 199
rect 190 177 220 199
rect 79 21 109 47
rect 190 21 220 47
<< polycont >>
rect 33 215 67 249
rect 161 215 195 249
<< locali >>
rect 146 485 180 561
rect 146 417 180 451
rect 214 445 230 479
rect 264 445 280 479
rect 146 349 180 383
rect 146 299 180 315
rect 230 411 264 445
rect 230 343 264 377
rect 161 249 195 265
rect 17 215 33 249
rect 67 215 83 249
rect 161 199 195 215
rect 35 165 69 181
rect 35 97 69 131
rect 230 165 264 309
rect 230 97 264 131
rect 214 63 230 97
rect 264 63 280 97
rect 35 -17 69 63
<< labels >>
rlabel locali 17 215 83 249 0 S
port 2 nsew signal input
rlabel locali 161 199 195 265 0 A
port 1 nsew signal input
rlabel locali 230 199 264 265 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 368 544
<< end >>
