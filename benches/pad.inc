* ----------------------------------------------------------------------------
* pad.inc  bond pads and ESD diodes on rf_p and rf_n
* ----------------------------------------------------------------------------

* bond pads
* The kit's bondpad model is an empty subcircuit, so each pad is a capacitor.
* 90 fF is Magic's extraction with the kit's nominal rules of the kit's
* default bondpad cell, an 80 um TopMetal2 octagon stacked on rings of
* TopMetal1 to Metal3 (python3 -m upmixer.pad_capacitance).
Cpad_p rf_p 0 90f
Cpad_n rf_n 0 90f

* ESD diodes to vdd and to vss, 2 kV HBM
Xesd_vdd_p vdd rf_p 0 diodevdd_2kv
Xesd_vss_p vdd rf_p 0 diodevss_2kv
Xesd_vdd_n vdd rf_n 0 diodevdd_2kv
Xesd_vss_n vdd rf_n 0 diodevss_2kv
