input pair alone: the differential input at which the drain currents of M3 and M4 are equal

* This bench holds the two input devices in the bias they have during integration
* and nothing else. Each source sits at vsource through its own 0 V ammeter, the
* bulks are at vdd, both drains at 0.3 V and the gates at vcm plus and minus half
* of vdiff. The offset it finds is the mismatch of M3 and M4 alone, as the kit's
* mismatch section draws it (threshold, mobility, width and length).
*
* Left out are the rest of the comparator and every time dependence: the sources
* do not fall as the integration proceeds, the drains do not rise, and the
* switches M9, M10, M14 and M15, the equaliser M13, the reset devices and the
* latch add no offset and no load. The agauss draws of one seed differ from
* those that the same seed gives M3 and M4 in the whole comparator, so only
* statistics over seeds compare with the comparator's.
*
* w (m), l (m), ng, vcm, vsource and span (V) are set by tests/flips.py
.csparam lowest={-span} highest={span} increment={span/1000}

* supplies
Vsupply vdd 0 {vdd}
Vsource supply 0 {vsource}
Vsensep supply sp 0
Vsensen supply sn 0
Vdrain drain 0 0.3

* gates
Vdiff diff 0 0
Bgatep gatep 0 v = vcm + 0.5*v(diff)
Bgaten gaten 0 v = vcm - 0.5*v(diff)

XM3 drain gatep sp vdd sg13_lv_pmos w={w} l={l} ng={ng} m=1
XM4 drain gaten sn vdd sg13_lv_pmos w={w} l={l} ng={ng} m=1

.control
set num_threads=1
dc vdiff $&lowest $&highest $&increment
let balance = i(vsensep) - i(vsensen)
meas dc balanced when balance=0
let offset_mv = 1000*balanced
print offset_mv
quit
.endc

.end
