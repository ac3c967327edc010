magic
tech sky130A
magscale 1 2
timestamp 1797718493
<< checkpaint >>
rect -1153 1757 1569 1821
rect -1161 1525 1577 1757
rect -1237 1509 1579 1525
rect -1243 -1045 1579 1509
rect -1237 -1061 1579 -1045
rect -1233 -1213 1493 -1061
rect -1225 -1239 1441 -1213
rect -1225 -1277 1329 -1239
<< scnmos >>
rect 79 47 109 131
rect 151 47 181 131
<< scpmoshvt >>
rect 151 329 181 497
rect 235 329 265 497
<< ndiff >>
rect 27 106 79 131
rect 27 72 35 106
rect 69 72 79 106
rect 27 47 79 72
rect 109 47 151 131
rect 181 106 233 131
rect 181 72 191 106
rect 225 72 233 106
rect 181 47 233 72
<< pdiff >>
rect 99 447 151 497
rect 99 413 107 447
rect 141 413 151 447
rect 99 379 151 413
rect 99 345 107 379
rect 141 345 151 379
rect 99 329 151 345
rect 181 447 235 497
rect 181 413 191 447
rect 225 413 235 447
rect 181 379 235 413
rect 181 345 191 379
rect 225 345 235 379
rect 181 329 235 345
rect 265 447 317 497
rect 265 413 275 447
rect 309 413 317 447
rect 265 379 317 413
rect 265 345 275 379
rect 309 345 317 379
rect 265 329 317 345
<< ndiffc >>
rect 35 72 69 106
rect 191 72 225 106
<< pdiffc >>
rect 107 413 141 447
rect 107 345 141 379
rect 191 413 225 447
rect 191 345 225 379
rect 275 413 309 447
rect 275 345 309 379
<< poly >>
rect 151 497 181 523
rect 235 497 265 523
rect 151 265 181 329
rect 235 265 265 329
rect 23 249 109 265
rect 23 215 33 249
rect 67 215 109 249
rect 23 199 109 215
rect 79 131 109 199
rect 151 249 319 265
rect 151 215 275 249
rect 309 215 319 249
rect 151 199 319 215
rect 151 131 181 199
rect 79 21 109 47
rect 151 21 181 47
<< polycont >>
rect 33 215 67 249
rect 275 215 309 249
<< locali >>
rect 107 447 141 561
rect 107 379 141 413
rect 107 329 141 345
rect 191 447 225 463
rect 191 379 225 413
rect 17 215 33 249
rect 67 215 83 249
rect 35 106 69 122
rect 35 -17 69 72
rect 191 106 225 345
rect 275 447 309 561
rect 275 379 309 413
rect 275 329 309 345
rect 275 249 309 265
rect 275 199 309 215
rect 191 56 225 72
<< labels >>
rlabel locali 17 215 83 249 0 S
port 2 nsew signal input
rlabel locali 275 199 309 265 0 A
port 1 nsew signal input
rlabel locali 191 199 225 265 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 368 544
<< end >>
