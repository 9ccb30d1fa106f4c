magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 498 582
<< pwell >>
rect 0 -17 460 203
<< scnmos >>
rect 84 47 114 173
rect 170 47 200 173
rect 260 47 290 173
rect 346 47 376 173
<< scpmoshvt >>
rect 170 413 200 497
rect 260 413 290 497
<< ndiff >>
rect 27 47 73 67
rect 73 47 84 101
rect 114 47 159 67
rect 159 47 170 101
rect 200 47 247 67
rect 247 47 260 101
rect 290 47 335 67
rect 335 47 346 101
rect 376 47 421 67
rect 421 47 433 101
rect 27 67 39 101
rect 114 67 125 101
rect 200 67 213 101
rect 290 67 301 101
rect 376 67 387 101
rect 27 101 84 173
rect 114 101 170 173
rect 200 101 260 173
rect 290 101 346 173
rect 376 101 433 173
<< pdiff >>
rect 113 413 170 443
rect 200 413 260 443
rect 290 413 347 443
rect 113 443 125 477
rect 159 443 170 497
rect 200 443 213 477
rect 247 443 260 497
rect 290 443 301 477
rect 335 443 347 497
rect 113 477 159 497
rect 200 477 247 497
rect 290 477 335 497
<< ndiffc >>
rect 39 67 73 101
rect 125 67 159 101
rect 213 67 247 101
rect 301 67 335 101
rect 387 67 421 101
<< pdiffc >>
rect 125 443 159 477
rect 213 443 247 477
rect 301 443 335 477
<< poly >>
rect 84 21 114 47
rect 170 21 200 47
rect 260 21 290 47
rect 346 21 376 47
rect 84 173 114 205
rect 170 173 200 413
rect 260 173 290 273
rect 346 173 376 321
rect 72 205 116 221
rect 116 205 126 223
rect 72 221 82 255
rect 116 223 170 253
rect 116 253 126 271
rect 72 255 116 271
rect 248 273 292 289
rect 292 273 302 291
rect 248 289 258 323
rect 292 291 302 339
rect 302 291 346 321
rect 248 323 292 339
rect 260 339 290 413
rect 170 497 200 523
rect 260 497 290 523
<< polycont >>
rect 82 221 116 255
rect 258 289 292 323
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 29 17 73 187
rect 213 17 247 187
rect 387 17 431 187
rect 121 51 155 153
rect 155 51 159 187
rect 301 51 339 187
rect 305 187 339 221
rect 29 221 247 255
rect 305 221 431 255
rect 397 255 431 391
rect 155 289 339 323
rect 121 323 155 357
rect 121 357 159 493
rect 213 357 247 527
rect 301 357 397 391
rect 301 391 339 493
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 121 153 155 187
rect 121 289 155 323
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
<< metal1 >>
rect 0 -48 460 48
rect 109 147 167 193
rect 124 193 152 283
rect 109 283 167 329
rect 0 496 460 592
<< labels >>
flabel locali s 213 221 247 255 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 305 85 339 119 0 FreeSans 340 0 0 0 X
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
string FIXED_BBOX 0 0 460 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 460 544
string MASKHINTS_NPC 0 195 460 269 54 195 406 343
string MASKHINTS_NSDM 0 -38 460 203
string MASKHINTS_PSDM 0 345 460 582
<< end >>
