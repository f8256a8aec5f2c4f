* ------------------------------------------------------------------------------
* clock_loss.sp   flags a stopped reference clock
* ------------------------------------------------------------------------------

.subckt clock_loss rclk lost vdd vss

* input buffer
Nn1  clock_b rclk    vss     vss nmos_lvt l=20n nfin=1   $ least load on rclk
Np1  clock_b rclk    vdd     vdd pmos_lvt l=20n nfin=1   $ least load on rclk
Nn2  clock   clock_b vss     vss nmos_lvt l=20n nfin=2   $ drives the chain and a discharge gate
Np2  clock   clock_b vdd     vdd pmos_lvt l=20n nfin=2   $ drives the chain and a discharge gate

* one-shot window, five inverters wide
Nn3  delay1  clock   vss     vss nmos_lvt l=20n nfin=1   $ minimum, sets the pulse width
Np3  delay1  clock   vdd     vdd pmos_lvt l=20n nfin=1   $ minimum, sets the pulse width
Nn4  delay2  delay1  vss     vss nmos_lvt l=20n nfin=1   $ minimum, sets the pulse width
Np4  delay2  delay1  vdd     vdd pmos_lvt l=20n nfin=1   $ minimum, sets the pulse width
Nn5  delay3  delay2  vss     vss nmos_lvt l=20n nfin=1   $ minimum, sets the pulse width
Np5  delay3  delay2  vdd     vdd pmos_lvt l=20n nfin=1   $ minimum, sets the pulse width
Nn6  delay4  delay3  vss     vss nmos_lvt l=20n nfin=1   $ minimum, sets the pulse width
Np6  delay4  delay3  vdd     vdd pmos_lvt l=20n nfin=1   $ minimum, sets the pulse width
Nn7  window  delay4  vss     vss nmos_lvt l=20n nfin=1   $ minimum, sets the pulse width
Np7  window  delay4  vdd     vdd pmos_lvt l=20n nfin=1   $ minimum, sets the pulse width

* timing node, discharged by each rising edge of rclk
Nd1  hold    clock   pulse_n vss nmos_lvt l=20n nfin=2   $ empties hold within one pulse
Nd2  pulse_n window  vss     vss nmos_lvt l=20n nfin=2   $ empties hold within one pulse
Rhold vdd hold {1meg*rscale}
Chold hold vss {4f*cscale}

* output
Nn8  lost_b  hold    vss     vss nmos_lvt l=20n nfin=1   $ least load on hold
Np8  lost_b  hold    vdd     vdd pmos_lvt l=20n nfin=1   $ least load on hold
Nn9  lost    lost_b  vss     vss nmos_lvt l=20n nfin=2   $ drives the logic's synchroniser
Np9  lost    lost_b  vdd     vdd pmos_lvt l=20n nfin=2   $ drives the logic's synchroniser

Cclock_b clock_b vss {0.15f*wscale}
Cclock   clock   vss {0.15f*wscale}
Cdelay1  delay1  vss {0.15f*wscale}
Cdelay2  delay2  vss {0.15f*wscale}
Cdelay3  delay3  vss {0.15f*wscale}
Cdelay4  delay4  vss {0.15f*wscale}
Cwindow  window  vss {0.15f*wscale}
Cpulse_n pulse_n vss {0.15f*wscale}
Clost_b  lost_b  vss {0.15f*wscale}

.ends clock_loss
