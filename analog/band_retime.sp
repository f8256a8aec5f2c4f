* ------------------------------------------------------------------------------
* band_retime.sp   one stage's band bits applied after its output settles
* ------------------------------------------------------------------------------

* The pass gates open while out is high and the next tap is still high, a window of
* about one stage delay just after out rises, so a unit switches while the stage's
* output stands at the rail and never during its edge. Between windows each unit switch
* gate is held by a weak keeper in the delay stage, which the pass gates overwrite in the
* window. The only load on the tap is one minimum inverter, whose output outb also serves
* the previous stage's window as nextb.
.subckt band_retime out outb nextb b1 b2 b3 b4 b5 b6 b7 g1 g2 g3 g4 g5 g6 g7 vdd vss

* tap sense
Nsp  outb   out   vdd  vdd pmos_lvt  l=20n nfin=1   $ one fin, the least load on the tap
Nsn  outb   out   vss  vss nmos_lvt  l=20n nfin=1   $ one fin, the least load on the tap

* window strobe, out high and the next tap high
Nop1 top    outb  vdd  vdd pmos_lvt  l=20n nfin=2   $ series pair, opens the window in a few ps
Nop2 open   nextb top  vdd pmos_lvt  l=20n nfin=2   $ series pair, opens the window in a few ps
Non1 open   outb  vss  vss nmos_lvt  l=20n nfin=1   $ one fin, closes the window
Non2 open   nextb vss  vss nmos_lvt  l=20n nfin=1   $ one fin, closes the window
Nip  shut   open  vdd  vdd pmos_lvt  l=20n nfin=2   $ drives seven pass gate fins
Nin  shut   open  vss  vss nmos_lvt  l=20n nfin=2   $ drives seven pass gate fins

* pass gates
* slvt, so they write the switch gate and its keeper well inside a short window. Their off
* leakage pulls each gate toward the next bit, strongly at 125 C, and the stage's keeper holds
* the gate against it. Without the keeper the benches' 10 Gohm node shunts outweighed that
* leakage at -40 C and left the gates between the rails at the operating point, so a bench
* sets each held gate to its bit with a nodeset and the latch keeps it.
Nt1n g1 open b1 vss nmos_slvt l=20n nfin=1   $ charges two unit switch gates in a few ps
Nt1p g1 shut b1 vdd pmos_slvt l=20n nfin=1   $ passes a full high level
Nt2n g2 open b2 vss nmos_slvt l=20n nfin=1   $ as bit 1
Nt2p g2 shut b2 vdd pmos_slvt l=20n nfin=1   $ as bit 1
Nt3n g3 open b3 vss nmos_slvt l=20n nfin=1   $ as bit 1
Nt3p g3 shut b3 vdd pmos_slvt l=20n nfin=1   $ as bit 1
Nt4n g4 open b4 vss nmos_slvt l=20n nfin=1   $ as bit 1
Nt4p g4 shut b4 vdd pmos_slvt l=20n nfin=1   $ as bit 1
Nt5n g5 open b5 vss nmos_slvt l=20n nfin=1   $ as bit 1
Nt5p g5 shut b5 vdd pmos_slvt l=20n nfin=1   $ as bit 1
Nt6n g6 open b6 vss nmos_slvt l=20n nfin=1   $ as bit 1
Nt6p g6 shut b6 vdd pmos_slvt l=20n nfin=1   $ as bit 1
Nt7n g7 open b7 vss nmos_slvt l=20n nfin=1   $ as bit 1
Nt7p g7 shut b7 vdd pmos_slvt l=20n nfin=1   $ as bit 1

* local nets
Ctop  top  vss {0.15f*wscale}
Copen open vss {0.15f*wscale}
Cshut shut vss {0.15f*wscale}

.ends band_retime
