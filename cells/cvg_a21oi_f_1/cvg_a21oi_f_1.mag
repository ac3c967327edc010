magic
tech sky130A
magscale 1 2
timestamp 1797810000
<< scnmos >>
rect 113 47 143 131
rect 197 47 227 131
rect 281 47 311 131
rect 479 47 509 131
rect 563 47 593 131
<< scpmoshvt >>
rect 113 347 143 497
rect 197 347 227 497
rect 281 347 311 497
rect 365 347 395 497
rect 449 347 479 497
rect 533 347 563 497
<< ndiff >>
rect 61 47 113 131
rect 143 47 197 131
rect 227 47 281 131
rect 311 47 373 131
rect 427 47 479 131
rect 509 47 563 131
rect 593 47 645 131
<< pdiff >>
rect 61 347 113 497
rect 143 347 197 497
rect 227 347 281 497
rect 311 347 365 497
rect 395 347 449 497
rect 479 347 533 497
rect 563 347 615 497
<< ndiffc >>
rect 69 72 103 106
rect 237 72 271 106
rect 331 72 365 106
rect 435 72 469 106
rect 519 72 553 106
rect 603 72 637 106
<< pdiffc >>
rect 69 359 103 393
rect 153 451 187 485
rect 237 375 271 409
rect 321 359 355 393
rect 405 375 439 409
rect 489 451 523 485
rect 573 359 607 393
<< poly >>
rect 113 21 143 47
rect 197 21 227 47
rect 281 21 311 47
rect 479 21 509 47
rect 563 21 593 47
rect 113 497 143 523
rect 197 497 227 523
rect 281 497 311 523
rect 365 497 395 523
rect 449 497 479 523
rect 533 497 563 523
rect 113 131 143 302
rect 53 205 113 259
rect 113 302 227 332
rect 113 332 143 347
rect 197 332 227 347
rect 197 131 227 189
rect 185 189 239 255
rect 281 131 311 302
rect 311 205 397 259
rect 281 302 395 332
rect 281 332 311 347
rect 365 332 395 347
rect 479 131 509 199
rect 563 131 593 199
rect 479 199 593 259
rect 449 302 689 332
rect 449 332 479 347
rect 533 332 563 347
rect 635 199 689 302
<< polycont >>
rect 69 215 103 249
rect 195 205 229 239
rect 347 215 381 249
rect 519 215 553 249
rect 645 215 679 249
<< locali >>
rect 69 56 103 122
rect 221 72 297 106
rect 263 106 297 283
rect 263 283 355 317
rect 321 317 355 359
rect 305 359 371 393
rect 331 56 365 122
rect 435 -17 469 122
rect 519 56 553 122
rect 603 -17 637 122
rect 53 215 119 249
rect 195 189 229 323
rect 331 215 397 249
rect 503 215 569 249
rect 629 215 695 249
rect 645 249 679 323
rect 53 359 271 393
rect 237 393 271 427
rect 237 427 439 461
rect 405 393 439 427
rect 405 359 623 393
rect 137 451 203 561
rect 473 451 539 561
<< viali >>
rect 69 82 103 116
rect 331 82 365 116
rect 519 82 553 116
rect 195 289 229 323
rect 645 289 679 323
<< metal1 >>
rect 57 76 565 122
rect 183 283 691 329
<< labels >>
rlabel locali 195 189 229 255 0 A1
port 1 nsew signal input
rlabel locali 53 215 119 249 0 A2
port 2 nsew signal input
rlabel locali 331 215 397 249 0 B1
port 3 nsew signal input
rlabel locali 503 215 569 249 0 S
port 4 nsew signal input
rlabel locali 263 120 297 260 0 Y
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 736 544
<< end >>
