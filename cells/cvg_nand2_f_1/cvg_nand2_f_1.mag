magic
tech sky130A
magscale 1 2
timestamp 1797718503
<< scnmos >>
rect 79 47 109 131
rect 163 47 193 131
rect 351 47 381 151
rect 423 47 453 151
<< scpmoshvt >>
rect 191 369 221 497
rect 275 369 305 497
rect 359 369 389 497
rect 443 369 473 497
<< ndiff >>
rect 27 106 79 131
rect 27 72 35 106
rect 69 72 79 106
rect 27 47 79 72
rect 109 106 163 131
rect 109 72 119 106
rect 153 72 163 106
rect 109 47 163 72
rect 193 106 245 131
rect 193 72 203 106
rect 237 72 245 106
rect 193 47 245 72
rect 299 106 351 151
rect 299 72 307 106
rect 341 72 351 106
rect 299 47 351 72
rect 381 47 423 151
rect 453 106 505 151
rect 453 72 463 106
rect 497 72 505 106
rect 453 47 505 72
<< pdiff >>
rect 139 485 191 497
rect 139 451 147 485
rect 181 451 191 485
rect 139 417 191 451
rect 139 383 147 417
rect 181 383 191 417
rect 139 369 191 383
rect 221 485 275 497
rect 221 451 231 485
rect 265 451 275 485
rect 221 417 275 451
rect 221 383 231 417
rect 265 383 275 417
rect 221 369 275 383
rect 305 485 359 497
rect 305 451 315 485
rect 349 451 359 485
rect 305 417 359 451
rect 305 383 315 417
rect 349 383 359 417
rect 305 369 359 383
rect 389 485 443 497
rect 389 451 399 485
rect 433 451 443 485
rect 389 417 443 451
rect 389 383 399 417
rect 433 383 443 417
rect 389 369 443 383
rect 473 485 525 497
rect 473 451 483 485
rect 517 451 525 485
rect 473 417 525 451
rect 473 383 483 417
rect 517 383 525 417
rect 473 369 525 383
<< ndiffc >>
rect 35 72 69 106
rect 119 72 153 106
rect 203 72 237 106
rect 307 72 341 106
rect 463 72 497 106
<< pdiffc >>
rect 147 451 181 485
rect 147 383 181 417
rect 231 451 265 485
rect 231 383 265 417
rect 315 451 349 485
rect 315 383 349 417
rect 399 451 433 485
rect 399 383 433 417
rect 483 451 517 485
rect 483 383 517 417
<< poly >>
rect 191 497 221 523
rect 275 497 305 523
rect 359 497 389 523
rect 443 497 473 523
rect 191 343 221 369
rect 275 343 305 369
rect 359 343 389 369
rect 443 343 473 369
rect 191 313 305 343
rect 359 313 473 343
rect 275 265 305 313
rect 443 265 473 313
rect 23 249 193 265
rect 23 215 33 249
rect 67 215 193 249
rect 23 199 193 215
rect 267 249 381 265
rect 267 215 277 249
rect 311 215 381 249
rect 267 199 381 215
rect 423 249 531 265
rect 423 215 463 249
rect 497 215 531 249
rect 423 199 531 215
rect 79 131 109 199
rect 163 131 193 199
rect 351 151 381 199
rect 423 151 453 199
rect 79 21 109 47
rect 163 21 193 47
rect 351 21 381 47
rect 423 21 453 47
<< polycont >>
rect 33 215 67 249
rect 277 215 311 249
rect 463 215 497 249
<< locali >>
rect 147 367 181 561
rect 315 367 349 561
rect 483 367 517 561
rect 215 451 231 485
rect 265 451 281 485
rect 383 451 399 485
rect 433 451 449 485
rect 231 417 265 451
rect 231 333 265 383
rect 399 417 433 451
rect 399 333 433 383
rect 231 299 433 333
rect 379 174 413 299
rect 17 215 33 249
rect 67 215 83 249
rect 261 215 277 249
rect 311 215 327 249
rect 447 215 463 249
rect 497 215 513 249
rect 119 140 341 174
rect 379 140 497 174
rect 35 106 69 122
rect 35 -17 69 72
rect 119 106 153 140
rect 119 56 153 72
rect 187 72 203 106
rect 237 72 253 106
rect 187 -17 253 72
rect 307 106 341 140
rect 307 56 341 72
rect 463 106 497 140
rect 463 56 497 72
<< labels >>
rlabel locali 17 215 83 249 0 S
port 3 nsew signal input
rlabel locali 261 215 327 249 0 B
port 2 nsew signal input
rlabel locali 447 215 513 249 0 A
port 1 nsew signal input
rlabel locali 379 199 413 265 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 552 544
<< end >>
