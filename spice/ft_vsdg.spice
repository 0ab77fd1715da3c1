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

* wire estimates, each net's capacitance in the drawn block's extraction lumped to vss;
* the layout is compared with a copy of this cell without them
Cwrm rampm vss 42f
Cwra rampa vss 43f
Cwrb rampb vss 42f
Cwrd rampd vss 28f
Cwth vth vss 61f
Cwtha vtha vss 83f
Cwthb vthb vss 47f
Cwra_ ra vss 10f
Cwrb_ rb vss 9f
Cwgr vgr vss 20f
Cwcr vcr vss 20f
Cwbu vbu vss 617f
Cwbc vbc vss 104f
Cwbp vbp vss 93f
Cwbn vbn vss 51f
Cwcn vcn vss 24f
Cwcp vcp vss 11f
Cwpwr pwr vss 123f
Cwpwrb pwrb vss 21f
Cwtck tck vss 3f
Cwfa fa vss 3f
Cwfb fb vss 3f
.ends
