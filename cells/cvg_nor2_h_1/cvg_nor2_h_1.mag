magic
tech sky130A
magscale 1 2
timestamp 1797717888
<< checkpaint >>
rect -1225 1783 1329 1821
rect -1225 1757 1669 1783
rect -1233 1745 1721 1757
rect -1233 1525 1729 1745
rect -1235 1509 1729 1525
rect -1241 -809 1729 1509
rect -1241 -1045 1721 -809
rect -1235 -1061 1721 -1045
rect -1161 -1213 1721 -1061
rect -1153 -1277 1713 -1213
<< scnmos >>
rect 151 47 181 131
rect 223 47 253 131
rect 307 47 337 131
rect 379 47 409 131
<< scpmoshvt >>
rect 79 297 109 497
rect 151 297 181 497
rect 379 297 409 497
<< ndiff >>
rect 99 106 151 131
rect 99 72 107 106
rect 141 72 151 106
rect 99 47 151 72
rect 181 47 223 131
rect 253 106 307 131
rect 253 72 263 106
rect 297 72 307 106
rect 253 47 307 72
rect 337 47 379 131
rect 409 106 461 131
rect 409 72 419 106
rect 453 72 461 106
rect 409 47 461 72
<< pdiff >>
rect 27 485 79 497
rect 27 451 35 485
rect 69 451 79 485
rect 27 417 79 451
rect 27 383 35 417
rect 69 383 79 417
rect 27 349 79 383
rect 27 315 35 349
rect 69 315 79 349
rect 27 297 79 315
rect 109 297 151 497
rect 181 297 379 497
rect 409 485 461 497
rect 409 451 419 485
rect 453 451 461 485
rect 409 417 461 451
rect 409 383 419 417
rect 453 383 461 417
rect 409 349 461 383
rect 409 315 419 349
rect 453 315 461 349
rect 409 297 461 315
<< ndiffc >>
rect 107 72 141 106
rect 263 72 297 106
rect 419 72 453 106
<< pdiffc >>
rect 35 451 69 485
rect 35 383 69 417
rect 35 315 69 349
rect 419 451 453 485
rect 419 383 453 417
rect 419 315 453 349
<< poly >>
rect 79 497 109 523
rect 151 497 181 523
rect 379 497 409 523
rect 79 265 109 297
rect 25 249 109 265
rect 25 215 35 249
rect 69 215 109 249
rect 25 199 109 215
rect 151 265 181 297
rect 379 265 409 297
rect 151 249 253 265
rect 151 215 185 249
rect 219 215 253 249
rect 151 199 253 215
rect 151 131 181 199
rect 223 131 253 199
rect 307 249 409 265
rect 307 215 341 249
rect 375 215 409 249
rect 307 199 409 215
rect 307 131 337 199
rect 379 131 409 199
rect 151 21 181 47
rect 223 21 253 47
rect 307 21 337 47
rect 379 21 409 47
<< polycont >>
rect 35 215 69 249
rect 185 215 219 249
rect 341 215 375 249
<< locali >>
rect 35 485 69 561
rect 403 451 419 485
rect 453 451 469 485
rect 35 417 69 451
rect 35 349 69 383
rect 419 417 453 451
rect 419 349 453 383
rect 35 299 69 315
rect 263 315 419 333
rect 263 299 453 315
rect 185 249 219 265
rect 19 215 35 249
rect 69 215 85 249
rect 185 199 219 215
rect 107 106 141 122
rect 107 -17 141 72
rect 263 106 297 299
rect 341 249 375 265
rect 341 199 375 215
rect 263 56 297 72
rect 419 106 453 122
rect 419 -17 453 72
<< labels >>
rlabel locali 19 215 85 249 0 S_B
port 3 nsew signal input
rlabel locali 185 199 219 265 0 A
port 1 nsew signal input
rlabel locali 341 199 375 265 0 B
port 2 nsew signal input
rlabel locali 263 150 297 250 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 552 544
<< end >>
