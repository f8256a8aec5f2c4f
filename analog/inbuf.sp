* ------------------------------------------------------------------------------
* inbuf.sp   input buffer with complementary aligned outputs
* ------------------------------------------------------------------------------
.subckt inbuf fclk bclk bclkb vdd vss

* input inverters
Npin     inb     fclk    vdd     vdd     pmos_lvt  l=20n nfin=2     $ small load on the 200 ohm source
Nnin     inb     fclk    vss     vss     nmos_lvt  l=20n nfin=1     $ half the pull-up fins, PMOS is weaker
Npre     intrue  inb     vdd     vdd     pmos_lvt  l=20n nfin=2     $ drives the first aligned stage
Nnre     intrue  inb     vss     vss     nmos_lvt  l=20n nfin=1     $ half the pull-up fins, PMOS is weaker

* The true path starts one inverter later than the complement. Cross-coupled pairs at each
* stage of the two chains pull the edges together.

* first aligned stage
Npt1     true1   intrue  vdd     vdd     pmos_lvt  l=20n nfin=4     $ drives the output stage
Nnt1     true1   intrue  vss     vss     nmos_lvt  l=20n nfin=2     $ half the pull-up fins, PMOS is weaker
Npc1     comp1   inb     vdd     vdd     pmos_lvt  l=20n nfin=4     $ same as the true chain
Nnc1     comp1   inb     vss     vss     nmos_lvt  l=20n nfin=2     $ same as the true chain
Npx1a    comp1   true1   vdd     vdd     pmos_lvt  l=20n nfin=2     $ half the stage drive
Nnx1a    comp1   true1   vss     vss     nmos_lvt  l=20n nfin=1     $ half the stage drive
Npx1b    true1   comp1   vdd     vdd     pmos_lvt  l=20n nfin=2     $ half the stage drive
Nnx1b    true1   comp1   vss     vss     nmos_lvt  l=20n nfin=1     $ half the stage drive

* output stage
Npt2     bclk    true1   vdd     vdd     pmos_lvt  l=20n nfin=8     $ switch, precharge and flop gates of two finders
Nnt2     bclk    true1   vss     vss     nmos_lvt  l=20n nfin=4     $ half the pull-up fins, PMOS is weaker
Npc2     bclkb   comp1   vdd     vdd     pmos_lvt  l=20n nfin=8     $ same as the true chain
Nnc2     bclkb   comp1   vss     vss     nmos_lvt  l=20n nfin=4     $ same as the true chain
Npx2a    bclk    bclkb   vdd     vdd     pmos_lvt  l=20n nfin=4     $ half the stage drive
Nnx2a    bclk    bclkb   vss     vss     nmos_lvt  l=20n nfin=2     $ half the stage drive
Npx2b    bclkb   bclk    vdd     vdd     pmos_lvt  l=20n nfin=4     $ half the stage drive
Nnx2b    bclkb   bclk    vss     vss     nmos_lvt  l=20n nfin=2     $ half the stage drive

Cinb     inb     vss     {0.15f*wscale}
Cintrue  intrue  vss     {0.15f*wscale}
Ctrue1   true1   vss     {0.15f*wscale}
Ccomp1   comp1   vss     {0.15f*wscale}
.ends inbuf
