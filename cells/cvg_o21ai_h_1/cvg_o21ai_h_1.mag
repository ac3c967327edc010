magic
tech sky130A
magscale 1 2
timestamp 1797800000
<< scnmos >>
rect 289 47 369 131
rect 423 47 503 131
rect 557 47 637 131
<< scpmoshvt >>
rect 99 297 129 497
rect 183 297 213 497
rect 267 297 297 497
rect 363 297 393 497
rect 447 297 477 497
rect 531 297 561 497
<< ndiff >>
rect 237 106 289 131
rect 237 72 245 106
rect 279 72 289 106
rect 237 47 289 72
rect 369 93 423 131
rect 369 59 379 93
rect 413 59 423 93
rect 369 47 423 59
rect 503 106 557 131
rect 503 72 513 106
rect 547 72 557 106
rect 503 47 557 72
rect 637 106 689 131
rect 637 72 647 106
rect 681 72 689 106
rect 637 47 689 72
<< pdiff >>
rect 47 479 99 497
rect 47 445 55 479
rect 89 445 99 479
rect 47 411 99 445
rect 47 377 55 411
rect 89 377 99 411
rect 47 343 99 377
rect 47 309 55 343
rect 89 309 99 343
rect 47 297 99 309
rect 129 411 183 497
rect 129 377 139 411
rect 173 377 183 411
rect 129 343 183 377
rect 129 309 139 343
rect 173 309 183 343
rect 129 297 183 309
rect 213 479 267 497
rect 213 445 223 479
rect 257 445 267 479
rect 213 411 267 445
rect 213 377 223 411
rect 257 377 267 411
rect 213 297 267 377
rect 297 485 363 497
rect 297 451 313 485
rect 347 451 363 485
rect 297 411 363 451
rect 297 377 313 411
rect 347 377 363 411
rect 297 343 363 377
rect 297 309 313 343
rect 347 309 363 343
rect 297 297 363 309
rect 393 297 447 497
rect 477 411 531 497
rect 477 377 487 411
rect 521 377 531 411
rect 477 343 531 377
rect 477 309 487 343
rect 521 309 531 343
rect 477 297 531 309
rect 561 485 613 497
rect 561 451 571 485
rect 605 451 613 485
rect 561 417 613 451
rect 561 383 571 417
rect 605 383 613 417
rect 561 297 613 383
<< ndiffc >>
rect 245 72 279 106
rect 379 59 413 93
rect 513 72 547 106
rect 647 72 681 106
<< pdiffc >>
rect 55 445 89 479
rect 55 377 89 411
rect 55 309 89 343
rect 139 377 173 411
rect 139 309 173 343
rect 223 445 257 479
rect 223 377 257 411
rect 313 451 347 485
rect 313 377 347 411
rect 313 309 347 343
rect 487 377 521 411
rect 487 309 521 343
rect 571 451 605 485
rect 571 383 605 417
<< poly >>
rect 99 497 129 523
rect 183 497 213 523
rect 267 497 297 523
rect 363 497 393 523
rect 447 497 477 523
rect 531 497 561 523
rect 99 271 129 297
rect 183 271 213 297
rect 267 271 297 297
rect 363 265 393 297
rect 447 265 477 297
rect 531 265 561 297
rect 99 249 297 271
rect 99 241 181 249
rect 215 241 297 249
rect 171 215 181 241
rect 215 215 225 241
rect 171 199 225 215
rect 339 249 393 265
rect 339 215 349 249
rect 383 215 393 249
rect 339 199 393 215
rect 339 157 381 199
rect 435 249 489 265
rect 435 215 445 249
rect 479 215 489 249
rect 435 157 489 215
rect 531 249 585 265
rect 531 215 541 249
rect 575 215 585 249
rect 531 199 585 215
rect 545 157 637 199
rect 289 131 369 157
rect 423 131 503 157
rect 557 131 637 157
rect 289 21 369 47
rect 423 21 503 47
rect 557 21 637 47
<< polycont >>
rect 181 215 215 249
rect 349 215 383 249
rect 445 215 479 249
rect 541 215 575 249
<< locali >>
rect 55 293 89 561
rect 223 361 257 561
rect 297 451 621 485
rect 139 283 173 427
rect 313 283 347 451
rect 173 283 313 317
rect 571 367 605 451
rect 471 333 537 411
rect 471 299 681 333
rect 647 56 681 299
rect 165 215 231 249
rect 333 215 399 249
rect 445 199 479 265
rect 541 199 575 265
rect 245 127 547 161
rect 245 56 279 127
rect 513 56 547 127
rect 363 -17 429 93
<< labels >>
rlabel locali 333 215 399 249 0 A1
port 1 nsew signal input
rlabel locali 445 199 479 265 0 A2
port 2 nsew signal input
rlabel locali 541 199 575 265 0 B1
port 3 nsew signal input
rlabel locali 165 215 231 249 0 S_B
port 4 nsew signal input
rlabel locali 647 150 681 290 0 Y
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 736 544
<< end >>
