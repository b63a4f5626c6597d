* The kit has no inductor model, so the coil is a pi model of plain R, L and C.
* It stays outside every drawn cell and is placed beside the vco in decks.
.subckt coil tp tn vss
* series branch
lser tp mid 1.0n
rser mid tn 1.95          ; with the substrate branches q = 10 at 3.3 ghz

* oxide capacitance and substrate loss at each end
cox1 tp sub1 50f
rsub1 sub1 vss 500
cox2 tn sub2 50f
rsub2 sub2 vss 500
.ends
