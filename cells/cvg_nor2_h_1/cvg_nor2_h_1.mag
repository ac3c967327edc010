magic
tech sky130A
magscale 1 2
timestamp 1797732215
<< checkpaint >>
rect -1113 1783 1473 1821
rect -1137 1757 1665 1783
rect -1189 1745 1717 1757
rect -1189 1603 1725 1745
rect -1197 1593 1725 1603
rect -1197 1391 1767 1593
rect -1197 1366 1785 1391
rect -1197 1261 1793 1366
rect -1260 -1260 1793 1261
rect -1081 -1277 1793 -1260
<< scnmos >>
rect 249 47 329 131
rect 383 47 463 131
<< scpmoshvt >>
rect 123 297 153 497
rect 207 297 237 497
rect 291 297 321 497
rect 375 297 405 497
<< ndiff >>
rect 187 106 249 131
rect 187 72 195 106
rect 229 72 249 106
rect 187 47 249 72
rect 329 106 383 131
rect 329 72 339 106
rect 373 72 383 106
rect 329 47 383 72
rect 463 106 525 131
rect 463 72 483 106
rect 517 72 525 106
rect 463 47 525 72
<< pdiff >>
rect 71 343 123 497
rect 71 309 79 343
rect 113 309 123 343
rect 71 297 123 309
rect 153 485 207 497
rect 153 451 163 485
rect 197 451 207 485
rect 153 417 207 451
rect 153 383 163 417
rect 197 383 207 417
rect 153 297 207 383
rect 237 343 291 497
rect 237 309 247 343
rect 281 309 291 343
rect 237 297 291 309
rect 321 297 375 497
rect 405 485 457 497
rect 405 451 415 485
rect 449 451 457 485
rect 405 417 457 451
rect 405 383 415 417
rect 449 383 457 417
rect 405 349 457 383
rect 405 315 415 349
rect 449 315 457 349
rect 405 297 457 315
<< ndiffc >>
rect 195 72 229 106
rect 339 72 373 106
rect 483 72 517 106
<< pdiffc >>
rect 79 309 113 343
rect 163 451 197 485
rect 163 383 197 417
rect 247 309 281 343
rect 415 451 449 485
rect 415 383 449 417
rect 415 315 449 349
<< poly >>
rect 123 497 153 523
rect 207 497 237 523
rect 291 497 321 523
rect 375 497 405 523
rect 123 271 153 297
rect 207 271 237 297
rect 123 249 237 271
rect 291 265 321 297
rect 375 265 405 297
rect 123 241 163 249
rect 153 215 163 241
rect 197 241 237 249
rect 279 249 333 265
rect 197 215 207 241
rect 153 199 207 215
rect 279 215 289 249
rect 323 215 333 249
rect 279 199 333 215
rect 375 249 433 265
rect 375 215 389 249
rect 423 215 433 249
rect 375 199 433 215
rect 249 131 329 199
rect 383 131 463 199
rect 249 21 329 47
rect 383 21 463 47
<< polycont >>
rect 163 215 197 249
rect 289 215 323 249
rect 389 215 423 249
<< locali >>
rect 147 485 213 561
rect 147 451 163 485
rect 197 451 213 485
rect 147 417 213 451
rect 147 383 163 417
rect 197 383 213 417
rect 399 451 415 485
rect 449 451 465 485
rect 399 417 465 451
rect 399 383 415 417
rect 449 383 465 417
rect 399 349 465 383
rect 63 309 79 343
rect 113 309 247 343
rect 281 309 297 343
rect 399 315 415 349
rect 449 333 465 349
rect 449 315 507 333
rect 399 299 507 315
rect 147 215 163 249
rect 197 215 213 249
rect 273 215 289 249
rect 323 215 339 249
rect 373 215 389 249
rect 423 215 439 249
rect 473 174 507 299
rect 339 140 507 174
rect 339 106 373 140
rect 179 72 195 106
rect 229 72 245 106
rect 179 -17 245 72
rect 339 56 373 72
rect 467 72 483 106
rect 517 72 533 106
rect 467 -17 533 72
<< labels >>
rlabel locali 273 215 339 249 0 A
port 1 nsew signal input
rlabel locali 373 215 439 249 0 B
port 2 nsew signal input
rlabel locali 147 215 213 249 0 S_B
port 3 nsew signal input
rlabel locali 473 174 507 299 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 552 544
<< end >>
