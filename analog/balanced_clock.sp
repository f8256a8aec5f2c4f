* ------------------------------------------------------------------------------
* balanced_clock.sp   merges the four edge finders into rclk
* ------------------------------------------------------------------------------
.subckt balanced_clock rise_odd rise_odd_b rise_even rise_even_b fall_odd fall_odd_b
+ fall_even fall_even_b p pb q qb enb rclk vdd vss

* rising edges, each finder enabled through its replay phase
Npoe     otop    q       vdd     vdd     pmos_lvt  l=20n nfin=6     $ enable, as wide as the switch above it
Npof     merge   rise_odd_b otop vdd     pmos_lvt  l=20n nfin=6     $ sized against the pull-down for equal delay
Npee     etop    qb      vdd     vdd     pmos_lvt  l=20n nfin=6     $ enable, as wide as the switch above it
Npef     merge   rise_even_b etop vdd    pmos_lvt  l=20n nfin=6     $ same as the odd finder

* falling edges
Nnof     merge   fall_odd obot   vss     nmos_lvt  l=20n nfin=6     $ sized against the pull-up for equal delay
Nnoe     obot    pb      vss     vss     nmos_lvt  l=20n nfin=6     $ enable, as wide as the switch
Nnef     merge   fall_even ebot  vss     nmos_lvt  l=20n nfin=6     $ same as the odd finder
Nnee     ebot    p       vss     vss     nmos_lvt  l=20n nfin=6     $ enable, as wide as the switch

* Dummy loads give every finder output the same load, so that the rise and fall finders keep
* equal delays up to this node. Each is a skewed inverter, since a device with its drain on its
* source leaves a singular operating point at ff.
Nnrodum  rodum   rise_odd   vss  vss     nmos_lvt  l=20n nfin=6     $ matches the pull-down gate
Nprodum  rodum   rise_odd   vdd  vdd     pmos_lvt  l=20n nfin=1     $ minimum, only defines the node
Nnredum  redum   rise_even  vss  vss     nmos_lvt  l=20n nfin=6     $ matches the pull-down gate
Npredum  redum   rise_even  vdd  vdd     pmos_lvt  l=20n nfin=1     $ minimum, only defines the node
Npfodum  fodum   fall_odd_b vdd  vdd     pmos_lvt  l=20n nfin=6     $ matches the pull-up gate
Nnfodum  fodum   fall_odd_b vss  vss     nmos_lvt  l=20n nfin=1     $ minimum, only defines the node
Npfedum  fedum   fall_even_b vdd vdd     pmos_lvt  l=20n nfin=6     $ matches the pull-up gate
Nnfedum  fedum   fall_even_b vss vss     nmos_lvt  l=20n nfin=1     $ minimum, only defines the node

* reset and keeper
Nnrst    merge   enb     vss     vss     nmos_lvt  l=20n nfin=1     $ reset only
Npkeep   merge   mergeb  vdd     vdd     pmos_rvt  l=20n nfin=1     $ weak, the stacks overpower it
Nnkeep   merge   mergeb  vss     vss     nmos_rvt  l=20n nfin=1     $ weak, the stacks overpower it

* output buffer
Npinv    mergeb  merge   vdd     vdd     pmos_lvt  l=20n nfin=10    $ fanout of about two into the output stage
Nninv    mergeb  merge   vss     vss     nmos_lvt  l=20n nfin=5     $ half the pull-up fins, PMOS is weaker
Npout    rclk    mergeb  vdd     vdd     pmos_lvt  l=20n nfin=17    $ 15 fF load and the first line stage
Nnout    rclk    mergeb  vss     vss     nmos_lvt  l=20n nfin=10    $ trimmed with the pull-up for equal rclk edges

Cotop    otop    vss     {0.15f*wscale}
Cetop    etop    vss     {0.15f*wscale}
Cobot    obot    vss     {0.15f*wscale}
Cebot    ebot    vss     {0.15f*wscale}
Cmerge   merge   vss     {0.15f*wscale}
Cmergeb  mergeb  vss     {0.15f*wscale}
Crodum   rodum   vss     {0.15f*wscale}
Credum   redum   vss     {0.15f*wscale}
Cfodum   fodum   vss     {0.15f*wscale}
Cfedum   fedum   vss     {0.15f*wscale}
.ends balanced_clock
