* ------------------------------------------------------------------------------
* charge_pump.sp   replica-biased steering charge pump with C_loop
* ------------------------------------------------------------------------------

* Both sources run all the time and are steered either into vctrl or into the
* replica node vrep, which the amplifier holds at vctrl. The source drains then
* never float, so no charge is shared into vctrl when a switch closes, and the
* idle currents balance each other at vrep.
.subckt charge_pump up upb dn dnb ibias preset vctrl vdd vss

* loop capacitor
* C_loop with I_cp sets the loop gain. With the line's delay gain of 0.5 to 0.57 ns/V at
* the 4.0 GHz lock and I_cp near 20 uA, 60 fF gives a loop factor of 0.12 to 0.23 a cycle
* and keeps the bandwidth ratio inside its window at every corner.
Cloop  vctrl vss  {60f*cscale}

* switch drivers
* A steering pair hands its current over when the switch going off cuts off, so
* the up window closes on upb and the dn window on dn. Straight from the PFD,
* whose complementary outputs come from a pass gate with slower edges than its
* inverters, the dn window ran 4.4 ps longer than the up window at tt. Each
* pair is therefore rebuilt here by two equal inverters tied by a cross-coupled
* pair, so both gates of a pair have the same edge and cross near the mean time
* of the two PFD outputs. The cross-coupled pair pulls only toward the level
* that opens a switch (high for the up pair, low for the dn pair), so a pump with
* both switches of a pair held open sees no contention.
Nuonp  uon   up   vdd  vdd pmos_slvt l=20n nfin=2   $ 3.5 ps edges into one switch at tt
Nuonn  uon   up   vss  vss nmos_slvt l=20n nfin=2   $ 3.5 ps edges into one switch at tt
Nuofp  uoff  upb  vdd  vdd pmos_slvt l=20n nfin=2   $ same as the uon driver
Nuofn  uoff  upb  vss  vss nmos_slvt l=20n nfin=2   $ same as the uon driver
Nualp  uon   uoff vdd  vdd pmos_slvt l=20n nfin=1   $ aligner, half the driver
Nublp  uoff  uon  vdd  vdd pmos_slvt l=20n nfin=1   $ aligner, half the driver

Ndonp  don   dnb  vdd  vdd pmos_slvt l=20n nfin=2   $ same as the uon driver
Ndonn  don   dnb  vss  vss nmos_slvt l=20n nfin=2   $ same as the uon driver
Ndofp  doff  dn   vdd  vdd pmos_slvt l=20n nfin=2   $ same as the uon driver
Ndofn  doff  dn   vss  vss nmos_slvt l=20n nfin=2   $ same as the uon driver
Ndaln  don   doff vss  vss nmos_slvt l=20n nfin=1   $ aligner, half the driver
Ndbln  doff  don  vss  vss nmos_slvt l=20n nfin=1   $ aligner, half the driver

* up source, four lines of I_cp / 4
Nup1   psrc  vbp  vdd  vdd pmos_slvt l=80n nfin=4   $ parallel lines average the offsets
Nup2   psrc  vbp  vdd  vdd pmos_slvt l=80n nfin=4   $ parallel lines average the offsets
Nup3   psrc  vbp  vdd  vdd pmos_slvt l=80n nfin=4   $ parallel lines average the offsets
Nup4   psrc  vbp  vdd  vdd pmos_slvt l=80n nfin=4   $ parallel lines average the offsets
Nupon  vctrl uon  psrc vdd pmos_slvt l=20n nfin=3   $ small drop at VDD - 0.2 V
Nupoff vrep  uoff psrc vdd pmos_slvt l=20n nfin=3   $ same as the pumping switch

* down source, four lines of I_cp / 4 mirrored from ibias
Ndn1   nsrc  ibias vss vss nmos_slvt l=80n nfin=4   $ parallel lines average the offsets
Ndn2   nsrc  ibias vss vss nmos_slvt l=80n nfin=4   $ parallel lines average the offsets
Ndn3   nsrc  ibias vss vss nmos_slvt l=80n nfin=4   $ parallel lines average the offsets
Ndn4   nsrc  ibias vss vss nmos_slvt l=80n nfin=4   $ parallel lines average the offsets
Ndnon  vctrl don  nsrc vss nmos_slvt l=20n nfin=3   $ small drop at 0.2 V
Ndnoff vrep  doff nsrc vss nmos_slvt l=20n nfin=3   $ same as the pumping switch

* replica branch, a full copy with its switches held on
Nrp1   rpsrc vbp  vdd   vdd pmos_slvt l=80n nfin=4  $ copy of an up line
Nrp2   rpsrc vbp  vdd   vdd pmos_slvt l=80n nfin=4  $ copy of an up line
Nrp3   rpsrc vbp  vdd   vdd pmos_slvt l=80n nfin=4  $ copy of an up line
Nrp4   rpsrc vbp  vdd   vdd pmos_slvt l=80n nfin=4  $ copy of an up line
Nrpsw  vrep  vss  rpsrc vdd pmos_slvt l=20n nfin=3  $ copy of the up switch
Nrnsw  vrep  vdd  rnsrc vss nmos_slvt l=20n nfin=3  $ copy of the down switch
Nrn1   rnsrc ibias vss  vss nmos_slvt l=80n nfin=4  $ copy of a down line
Nrn2   rnsrc ibias vss  vss nmos_slvt l=80n nfin=4  $ copy of a down line
Nrn3   rnsrc ibias vss  vss nmos_slvt l=80n nfin=4  $ copy of a down line
Nrn4   rnsrc ibias vss  vss nmos_slvt l=80n nfin=4  $ copy of a down line
Crep   vrep  vss  {100f*cscale}

* up source bias
* A diode fed by half a down line sets vbp coarsely. The amplifier adds a small
* correction current so that the replica node vrep sits at vctrl, and the low
* impedance of the diode keeps vbp fast, leaving vrep as the dominant pole.
Nbn    vbp   ibias vss  vss nmos_slvt l=80n nfin=2  $ half of one down line
Nbd    vbp   vbp   vdd  vdd pmos_slvt l=80n nfin=2  $ half of one up line, diode

* correction amplifier, vbp rises when vrep rises above vctrl
* An NMOS pair and a PMOS pair work in parallel, so the input range covers the
* whole window from 0.2 V to VDD - 0.2 V.
Nnt    ntail ibias vss  vss nmos_slvt l=80n nfin=4  $ one line, sets the correction range
Nna    na    vrep  ntail vss nmos_slvt l=20n nfin=2 $ input pair
Nnb    vbp   vctrl ntail vss nmos_slvt l=20n nfin=2 $ input pair
Nnla   na    na    vdd  vdd pmos_slvt l=40n nfin=1  $ mirror load
Nnlb   vbp   na    vdd  vdd pmos_slvt l=40n nfin=1  $ mirror load

Npbn   pbias ibias vss  vss nmos_slvt l=80n nfin=4  $ feeds the PMOS tail bias
Npbd   pbias pbias vdd  vdd pmos_slvt l=40n nfin=2  $ PMOS tail bias
Npt    ptail pbias vdd  vdd pmos_slvt l=40n nfin=2  $ one line, sets the correction range
Npa    pa    vrep  ptail vdd pmos_slvt l=20n nfin=2 $ input pair
Npb    vbp   vctrl ptail vdd pmos_slvt l=20n nfin=2 $ input pair
Npla   pa    pa    vss  vss nmos_slvt l=40n nfin=1  $ mirror load
Nplb   vbp   pa    vss  vss nmos_slvt l=40n nfin=1  $ mirror load

* preset to mid-window
* The divider stays on, so the open gate sees almost no voltage across it at
* lock and leaks little into vctrl at 125 C.
Rpre1  vdd   vmid {100k*rscale}
Rpre2  vmid  vss  {100k*rscale}
Npinp  presetb preset vdd vdd pmos_lvt l=20n nfin=1 $ gate inverse
Npinn  presetb preset vss vss nmos_lvt l=20n nfin=1 $ gate inverse
Ntgn   vctrl preset  vmid vss nmos_lvt l=20n nfin=1 $ transmission gate, lvt for low leakage
Ntgp   vctrl presetb vmid vdd pmos_lvt l=20n nfin=1 $ transmission gate, lvt for low leakage

Cuon   uon   vss {0.15f*wscale}
Cuoff  uoff  vss {0.15f*wscale}
Cdon   don   vss {0.15f*wscale}
Cdoff  doff  vss {0.15f*wscale}
Cpsrc  psrc  vss {0.15f*wscale}
Cnsrc  nsrc  vss {0.15f*wscale}
Cvrep  vrep  vss {0.15f*wscale}
Crpsrc rpsrc vss {0.15f*wscale}
Crnsrc rnsrc vss {0.15f*wscale}
Cvbp   vbp   vss {0.15f*wscale}
Cntail ntail vss {0.15f*wscale}
Cna    na    vss {0.15f*wscale}
Cpbias pbias vss {0.15f*wscale}
Cptail ptail vss {0.15f*wscale}
Cpa    pa    vss {0.15f*wscale}
Cvmid  vmid  vss {0.15f*wscale}
Cpreb  presetb vss {0.15f*wscale}
.ends charge_pump
