* ----------------------------------------------------------------------
* tank_inductor.sp    lumped centre-tapped tank inductor, bench model
* ----------------------------------------------------------------------
* Two uncoupled 2 nH halves: 4 nH differential, Q 12 at 2.4 GHz,
* Rp = (2 pi f L)^2 / Rs, about 724 ohm at 2.4 GHz.

.subckt tank_inductor tankp tankn ct
Lp     tankp  seriesp  2n
Rp     seriesp  ct     2.51
Ln     tankn  seriesn  2n
Rn     seriesn  ct     2.51
.ends tank_inductor
