magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 682 582
<< pwell >>
rect 0 -17 644 203
<< scnmos >>
rect 169 47 199 173
rect 261 47 291 173
rect 353 47 383 173
rect 445 47 475 173
<< scpmoshvt >>
rect 261 413 291 497
rect 353 413 383 497
<< ndiff >>
rect 109 47 155 67
rect 155 47 169 101
rect 199 47 247 67
rect 247 47 261 101
rect 291 47 339 67
rect 339 47 353 101
rect 383 47 431 67
rect 431 47 445 101
rect 475 47 523 67
rect 523 47 535 101
rect 109 67 121 101
rect 199 67 213 101
rect 291 67 305 101
rect 383 67 397 101
rect 475 67 489 101
rect 109 101 169 173
rect 199 101 261 173
rect 291 101 353 173
rect 383 101 445 173
rect 475 101 535 173
<< pdiff >>
rect 201 413 261 443
rect 291 413 353 443
rect 383 413 443 443
rect 201 443 213 477
rect 247 443 261 497
rect 291 443 305 477
rect 339 443 353 497
rect 383 443 397 477
rect 431 443 443 497
rect 201 477 247 497
rect 291 477 339 497
rect 383 477 431 497
<< ndiffc >>
rect 121 67 155 101
rect 213 67 247 101
rect 305 67 339 101
rect 397 67 431 101
rect 489 67 523 101
<< pdiffc >>
rect 213 443 247 477
rect 305 443 339 477
rect 397 443 431 477
<< poly >>
rect 169 21 199 47
rect 261 21 291 47
rect 353 21 383 47
rect 445 21 475 47
rect 169 173 199 205
rect 261 173 291 413
rect 353 173 383 205
rect 445 173 475 253
rect 157 205 201 221
rect 201 205 211 223
rect 341 205 385 221
rect 385 205 395 223
rect 157 221 167 255
rect 341 221 351 255
rect 201 223 261 253
rect 385 223 445 253
rect 201 253 211 271
rect 385 253 395 271
rect 157 255 201 271
rect 341 255 385 271
rect 353 271 383 413
rect 261 497 291 523
rect 353 497 383 523
<< polycont >>
rect 167 221 201 255
rect 351 221 385 255
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 121 17 155 187
rect 305 17 339 187
rect 489 17 523 187
rect 213 51 247 153
rect 397 51 431 153
rect 121 221 247 255
rect 339 221 431 255
rect 431 289 523 323
rect 213 323 247 493
rect 397 323 431 493
rect 305 357 339 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 213 153 247 187
rect 397 153 431 187
rect 305 221 339 255
rect 213 289 247 323
rect 397 289 431 323
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
<< metal1 >>
rect 0 -48 644 48
rect 201 147 259 193
rect 385 147 443 193
rect 216 193 244 224
rect 400 193 428 283
rect 293 215 351 261
rect 216 224 293 252
rect 216 252 244 283
rect 201 283 259 329
rect 385 283 443 329
rect 0 496 644 592
<< labels >>
flabel locali s 121 221 155 255 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 489 289 523 323 0 FreeSans 340 0 0 0 X
port 2 nsew signal output
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 644 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 644 544
string MASKHINTS_NPC 0 201 644 275
string MASKHINTS_NSDM 0 -38 644 203
string MASKHINTS_PSDM 0 271 644 582
<< end >>
