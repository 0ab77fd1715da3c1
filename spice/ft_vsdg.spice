* ft_vsdg: variable-step delay generator

.subckt ft_vsdg vdd vss pwr pwrb ra rb lat d0 d1 d2 d3 d4 d5 d6 vgr vcr tck fa fb vbn vcn vbp vcp vbu vbc

* ramps
Xrampm vdd vss vgr vcr ra rampm ft_ramp
Xrampa vdd vss vgr vcr ra rampa ft_ramp
Xrampb vdd vss vgr vcr rb rampb ft_ramp
* rb drives a dummy ramp with its source off, so that ra and rb carry equal loads
Xrampd vdd vss vdd vdd rb rampd ft_ramp

* thresholds
Xidac vdd vss pwr lat d0 d1 d2 d3 d4 d5 d6 vbu vbc vbp vcp vth ft_idac
Xiref vdd vss vbu vbc vbp vcp vtha vthb ft_iref

* comparators
Xcompm vdd vss pwrb rampm vth vbp vbn vcn tck ft_ctcomp
Xcompa vdd vss pwrb rampa vtha vbp vbn vcn fa ft_ctcomp
Xcompb vdd vss pwrb rampb vthb vbp vbn vcn fb ft_ctcomp

.ends
