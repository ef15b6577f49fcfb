* ----------------------------------------------------------------------
* tank_inductor.sp    lumped centre-tapped tank inductor, bench model
* ----------------------------------------------------------------------
* Two uncoupled 2 nH halves: 4 nH differential, Q 12 at 2.4 GHz,
* Rp = (2 pi f L)^2 / Rs, about 724 ohm at 2.4 GHz. scale shrinks the
* inductor to carry the carrier above the band, and keeps Q 12 there.

.subckt tank_inductor tankp tankn ct scale=1
Lp     tankp  seriesp  {2n*scale}
Rp     seriesp  ct     {2.51*sqrt(scale)}
Ln     tankn  seriesn  {2n*scale}
Rn     seriesn  ct     {2.51*sqrt(scale)}
.ends tank_inductor
