# A switch drive beside vbc kicked replica A at code 64

## Symptom

With the compact comparator outputs, the timing bench on the extracted ft_vsdg (`signoff sim signoff/fretrace.toml timing --corner tt`, and ff) gave no figures. In the frame where code 64 was first read, replica A fired 0.24 ns early, and the replica error of -241 ps at tt and -255 ps at ff left the 200 ps band. The post script then found fewer than five locked frames before the code sweep. The open-loop bench benches/vsdg.sp (run as in the note on the comparator output) showed the same dip: -112 ps at code 64 against 92 to 139 ps at the codes around it at tt, and -95 ps at ff.

## Cause

In the up channel of the main steering row the track of xb6, which drives the switches of the 64-unit group, ran next to the vbc track for about 140 um, with 7.4 fF between them. The step of xb6 at the change from 56 to 64 moved vbc, the cascode bias that replica A's groups share. The rule that a supply track separates signals from biases did not apply there, because no gate in that row is tied to a supply and the channel had no supply track.

## Fix

A channel with signals and biases and no supply of its own now gets a vss track between them. vbc has under 1 fF to any switch drive. In the open-loop bench the replica error at code 64 is 92 ps against 97 to 103 ps around it at tt, and 11 ps against about 90 ps at ff.
