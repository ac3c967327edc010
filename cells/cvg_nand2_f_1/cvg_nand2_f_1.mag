magic
tech sky130A
magscale 1 2
timestamp 1797718503
<< checkpaint >>
rect -1141 1757 1593 1821
rect -1149 1525 1601 1757
rect -1237 1509 1601 1525
rect -1243 1425 1601 1509
rect -1243 -1045 1609 1425
rect -1237 -1061 1609 -1045
rect -1233 -1204 1609 -1061
rect -1233 -1213 1601 -1204
rect -1225 -1239 1549 -1213
rect -1225 -1277 1329 -1239
<< scnmos >>
rect 79 47 109 131
rect 163 47 193 131
rect 259 47 289 177
<< scpmoshvt >>
rect 163 297 193 497
rect 259 297 289 497
<< ndiff >>
rect 209 131 259 177
rect 27 106 79 131
rect 27 72 35 106
rect 69 72 79 106
rect 27 47 79 72
rect 109 47 163 131
rect 193 47 259 131
rect 289 165 341 177
rect 289 131 299 165
rect 333 131 341 165
rect 289 97 341 131
rect 289 63 299 97
rect 333 63 341 97
rect 289 47 341 63
<< pdiff >>
rect 111 485 163 497
rect 111 451 119 485
rect 153 451 163 485
rect 111 417 163 451
rect 111 383 119 417
rect 153 383 163 417
rect 111 349 163 383
rect 111 315 119 349
rect 153 315 163 349
rect 111 297 163 315
rect 193 485 259 497
rect 193 451 214 485
rect 248 451 259 485
rect 193 417 259 451
rect 193 383 214 417
rect 248 383 259 417
rect 193 349 259 383
rect 193 315 214 349
rect 248 315 259 349
rect 193 297 259 315
rect 289 485 341 497
rect 289 451 299 485
rect 333 451 341 485
rect 289 417 341 451
rect 289 383 299 417
rect 333 383 341 417
rect 289 349 341 383
rect 289 315 299 349
rect 333 315 341 349
rect 289 297 341 315
<< ndiffc >>
rect 35 72 69 106
rect 299 131 333 165
rect 299 63 333 97
<< pdiffc >>
rect 119 451 153 485
rect 119 383 153 417
rect 119 315 153 349
rect 214 451 248 485
rect 214 383 248 417
rect 214 315 248 349
rect 299 451 333 485
rect 299 383 333 417
rect 299 315 333 349
<< poly >>
rect 163 497 193 523
rect 259 497 289 523
rect 163 265 193 297
rect 259 265 289 297
rect 23 249 109 265
rect 23 215 33 249
rect 67 215 109 249
rect 23 199 109 215
rect 151 249 205 265
rect 151 215 161 249
rect 195 215 205 249
rect 151 199 205 215
rect 259 249 341 265
rect 259 215 297 249
rect 331 215 341 249
rect 259 199 341 215
rect 79 131 109 199
rect 163 131 193 199
rect 259 177 289 199
rect 79 21 109 47
rect 163 21 193 47
rect 259 21 289 47
<< polycont >>
rect 33 215 67 249
rect 161 215 195 249
rect 297 215 331 249
<< locali >>
rect 119 485 153 561
rect 299 485 333 561
rect 198 451 214 485
rect 248 451 264 485
rect 119 417 153 451
rect 119 349 153 383
rect 119 299 153 315
rect 214 417 263 451
rect 248 383 263 417
rect 214 349 263 383
rect 248 315 263 349
rect 214 299 263 315
rect 299 417 333 451
rect 299 349 333 383
rect 299 299 333 315
rect 161 249 195 265
rect 17 215 33 249
rect 67 215 83 249
rect 161 199 195 215
rect 229 165 263 299
rect 297 249 331 265
rect 297 199 331 215
rect 229 131 299 165
rect 333 131 349 165
rect 35 106 69 122
rect 35 -17 69 72
rect 229 97 349 131
rect 229 63 299 97
rect 333 63 349 97
rect 229 56 349 63
<< labels >>
rlabel locali 17 215 83 249 0 S
port 3 nsew signal input
rlabel locali 161 199 195 265 0 B
port 2 nsew signal input
rlabel locali 297 199 331 265 0 A
port 1 nsew signal input
rlabel locali 229 150 263 250 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 368 544
<< end >>
