magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 498 582
<< pwell >>
rect 0 -17 460 203
<< scnmos >>
rect 79 47 109 173
rect 163 47 193 173
rect 247 47 277 173
rect 331 47 361 173
<< scpmoshvt >>
rect 163 413 193 497
rect 247 413 277 497
<< ndiff >>
rect 27 47 79 59
rect 109 47 163 63
rect 193 47 247 63
rect 277 47 331 63
rect 361 47 413 59
rect 27 59 35 93
rect 69 59 79 161
rect 361 59 371 93
rect 405 59 413 161
rect 109 63 119 97
rect 153 63 163 165
rect 193 63 203 97
rect 237 63 247 165
rect 277 63 287 97
rect 321 63 331 165
rect 27 93 69 127
rect 361 93 405 127
rect 109 97 153 131
rect 193 97 237 131
rect 277 97 321 131
rect 27 127 35 161
rect 361 127 371 161
rect 109 131 119 165
rect 193 131 203 165
rect 277 131 287 165
rect 27 161 79 173
rect 361 161 413 173
rect 109 165 163 173
rect 193 165 247 173
rect 277 165 331 173
<< pdiff >>
rect 111 413 163 443
rect 193 413 237 455
rect 237 413 247 489
rect 277 413 329 443
rect 111 443 119 477
rect 153 443 163 497
rect 277 443 287 477
rect 321 443 329 497
rect 193 455 203 489
rect 111 477 153 497
rect 277 477 321 497
rect 193 489 247 497
<< ndiffc >>
rect 35 59 69 93
rect 371 59 405 93
rect 119 63 153 97
rect 203 63 237 97
rect 287 63 321 97
rect 35 127 69 161
rect 371 127 405 161
rect 119 131 153 165
rect 203 131 237 165
rect 287 131 321 165
<< pdiffc >>
rect 119 443 153 477
rect 287 443 321 477
rect 203 455 237 489
<< poly >>
rect 79 21 109 47
rect 163 21 193 47
rect 247 21 277 47
rect 331 21 361 47
rect 79 173 109 217
rect 163 173 193 199
rect 247 173 277 217
rect 331 173 361 215
rect 151 199 205 215
rect 361 199 415 215
rect 151 215 161 249
rect 195 215 205 265
rect 331 215 361 247
rect 361 215 371 249
rect 405 215 415 265
rect 79 217 151 247
rect 247 217 331 247
rect 247 247 277 413
rect 151 249 195 265
rect 361 249 405 265
rect 163 265 193 413
rect 163 497 193 523
rect 247 497 277 523
<< polycont >>
rect 161 215 195 249
rect 371 215 405 249
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 35 17 69 177
rect 203 17 237 181
rect 371 17 405 177
rect 103 51 153 131
rect 153 51 169 165
rect 271 51 337 165
rect 103 131 119 165
rect 287 165 321 493
rect 145 215 287 249
rect 355 215 421 249
rect 77 249 111 299
rect 77 299 153 333
rect 203 299 237 527
rect 119 333 153 493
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
rect 119 131 153 165
rect 77 215 111 249
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
<< metal1 >>
rect 0 -48 460 48
rect 107 125 165 171
rect 80 134 107 171
rect 80 171 108 209
rect 65 209 123 255
rect 0 496 460 592
<< labels >>
flabel locali s 371 215 405 249 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 119 367 153 401 0 FreeSans 340 0 0 0 X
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
string MASKHINTS_NPC 0 195 460 269
string MASKHINTS_NSDM 0 -38 460 203
string MASKHINTS_PSDM 0 271 460 582
<< end >>
