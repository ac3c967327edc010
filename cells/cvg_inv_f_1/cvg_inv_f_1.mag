magic
tech sky130A
magscale 1 2
timestamp 1797758264
<< checkpaint >>
rect -965 1525 1789 1821
rect -1231 1509 1789 1525
rect -1237 -879 1789 1509
rect -1237 -1213 1781 -879
rect -1237 -1239 1729 -1213
rect -1237 -1277 1517 -1239
<< scnmos >>
rect 83 47 113 151
rect 167 47 197 151
rect 251 47 281 151
rect 439 47 469 131
<< scpmoshvt >>
rect 355 369 385 497
rect 439 369 469 497
<< ndiff >>
rect 31 106 83 151
rect 31 72 39 106
rect 73 72 83 106
rect 31 47 83 72
rect 113 106 167 151
rect 113 72 123 106
rect 157 72 167 106
rect 113 47 167 72
rect 197 106 251 151
rect 197 72 207 106
rect 241 72 251 106
rect 197 47 251 72
rect 281 106 333 151
rect 281 72 291 106
rect 325 72 333 106
rect 281 47 333 72
rect 387 106 439 131
rect 387 72 395 106
rect 429 72 439 106
rect 387 47 439 72
rect 469 106 521 131
rect 469 72 479 106
rect 513 72 521 106
rect 469 47 521 72
<< pdiff >>
rect 303 483 355 497
rect 303 449 311 483
rect 345 449 355 483
rect 303 415 355 449
rect 303 381 311 415
rect 345 381 355 415
rect 303 369 355 381
rect 385 415 439 497
rect 385 381 395 415
rect 429 381 439 415
rect 385 369 439 381
rect 469 483 521 497
rect 469 449 479 483
rect 513 449 521 483
rect 469 415 521 449
rect 469 381 479 415
rect 513 381 521 415
rect 469 369 521 381
<< ndiffc >>
rect 39 72 73 106
rect 123 72 157 106
rect 207 72 241 106
rect 291 72 325 106
rect 395 72 429 106
rect 479 72 513 106
<< pdiffc >>
rect 311 449 345 483
rect 311 381 345 415
rect 395 381 429 415
rect 479 449 513 483
rect 479 381 513 415
<< poly >>
rect 355 497 385 523
rect 439 497 469 523
rect 355 354 385 369
rect 439 354 469 369
rect 355 324 469 354
rect 439 265 469 324
rect 29 249 113 265
rect 29 215 39 249
rect 73 215 113 249
rect 29 199 113 215
rect 347 249 469 265
rect 347 215 357 249
rect 391 215 469 249
rect 347 199 469 215
rect 83 196 113 199
rect 83 166 281 196
rect 83 151 113 166
rect 167 151 197 166
rect 251 151 281 166
rect 439 131 469 199
rect 83 21 113 47
rect 167 21 197 47
rect 251 21 281 47
rect 439 21 469 47
<< polycont >>
rect 39 215 73 249
rect 357 215 391 249
<< locali >>
rect 295 483 361 561
rect 295 449 311 483
rect 345 449 361 483
rect 295 415 361 449
rect 463 483 529 561
rect 463 449 479 483
rect 513 449 529 483
rect 295 381 311 415
rect 345 381 361 415
rect 395 415 429 431
rect 463 415 529 449
rect 463 381 479 415
rect 513 381 529 415
rect 395 333 429 381
rect 395 299 513 333
rect 23 215 39 249
rect 73 215 89 249
rect 341 215 357 249
rect 391 215 407 249
rect 123 140 429 174
rect 123 106 157 140
rect 291 106 325 140
rect 23 72 39 106
rect 73 72 89 106
rect 23 -17 89 72
rect 123 56 157 72
rect 191 72 207 106
rect 241 72 257 106
rect 191 -17 257 72
rect 291 56 325 72
rect 395 106 429 140
rect 395 56 429 72
rect 479 106 513 299
rect 479 56 513 72
<< labels >>
rlabel locali 341 215 407 249 0 A
port 1 nsew signal input
rlabel locali 23 215 89 249 0 S
port 2 nsew signal input
rlabel locali 479 150 513 250 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 552 544
<< end >>
