magic
tech sky130A
magscale 1 2
timestamp 1797758398
<< checkpaint >>
rect -1213 1757 1509 1821
rect -1221 1560 1517 1757
rect -1221 1550 1563 1560
rect -1223 1525 1563 1550
rect -1233 1391 1573 1525
rect -1233 -1061 1589 1391
rect -1223 -1080 1589 -1061
rect -1209 -1213 1589 -1080
rect -1157 -1239 1581 -1213
rect -973 -1277 1581 -1239
<< scnmos >>
rect 103 47 133 131
rect 175 47 205 131
rect 247 47 277 131
<< scpmoshvt >>
rect 91 297 121 497
rect 175 297 205 497
<< ndiff >>
rect 51 106 103 131
rect 51 72 59 106
rect 93 72 103 106
rect 51 47 103 72
rect 133 47 175 131
rect 205 47 247 131
rect 277 106 329 131
rect 277 72 287 106
rect 321 72 329 106
rect 277 47 329 72
<< pdiff >>
rect 39 485 91 497
rect 39 451 47 485
rect 81 451 91 485
rect 39 417 91 451
rect 39 383 47 417
rect 81 383 91 417
rect 39 297 91 383
rect 121 469 175 497
rect 121 435 131 469
rect 165 435 175 469
rect 121 401 175 435
rect 121 367 131 401
rect 165 367 175 401
rect 121 297 175 367
rect 205 485 257 497
rect 205 451 215 485
rect 249 451 257 485
rect 205 417 257 451
rect 205 383 215 417
rect 249 383 257 417
rect 205 297 257 383
<< ndiffc >>
rect 59 72 93 106
rect 287 72 321 106
<< pdiffc >>
rect 47 451 81 485
rect 47 383 81 417
rect 131 435 165 469
rect 131 367 165 401
rect 215 451 249 485
rect 215 383 249 417
<< poly >>
rect 91 497 121 523
rect 175 497 205 523
rect 91 265 121 297
rect 175 266 205 297
rect 27 249 121 265
rect 27 215 37 249
rect 71 215 121 249
rect 27 199 121 215
rect 163 250 217 266
rect 163 216 173 250
rect 207 216 217 250
rect 163 200 217 216
rect 259 249 313 265
rect 259 215 269 249
rect 303 215 313 249
rect 91 170 121 199
rect 91 146 133 170
rect 103 131 133 146
rect 175 131 205 200
rect 259 199 313 215
rect 259 170 289 199
rect 247 146 289 170
rect 247 131 277 146
rect 103 21 133 47
rect 175 21 205 47
rect 247 21 277 47
<< polycont >>
rect 37 215 71 249
rect 173 216 207 250
rect 269 215 303 249
<< locali >>
rect 47 485 81 561
rect 215 485 249 561
rect 47 417 81 451
rect 47 367 81 383
rect 115 469 165 485
rect 115 435 131 469
rect 115 401 165 435
rect 115 367 131 401
rect 215 417 249 451
rect 215 367 249 383
rect 115 334 165 367
rect 105 300 165 334
rect 37 249 71 290
rect 37 180 71 215
rect 105 122 139 300
rect 173 250 207 266
rect 173 150 207 216
rect 269 249 303 300
rect 269 160 303 215
rect 59 106 139 122
rect 93 88 139 106
rect 287 106 321 122
rect 59 56 93 72
rect 287 -17 321 72
<< labels >>
rlabel locali 37 180 71 290 0 A
port 1 nsew signal input
rlabel locali 173 150 207 266 0 B
port 2 nsew signal input
rlabel locali 269 160 303 300 0 S
port 3 nsew signal input
rlabel locali 105 140 139 290 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 368 544
<< end >>
