* coswake top level: leaf cells and estimated wire loads

.subckt coswake vdd vss ibias rf_in rf_bias trim0 trim1 trim2 trim3 trim4 trim5 dout

* bias
xbias vdd vss ibias vbn vbnc cw_bias

* detectors and trim
xdet vdd vss rf_in rf_bias rep_gate det_sig det_rep vbn cw_detpair
xtrim vdd vss trim0 trim1 trim2 trim3 trim4 trim5 rf_bias rep_gate vbn cw_trimdac

* baseband chain
xgain1 vdd vss det_sig det_rep g1p g1n vbn vbnc cw_gain1
xgain2 vdd vss g1p g1n g2p g2n vbn vbnc cw_gain2
xcomp vdd vss g2p g2n dout vbn cw_comparator

* estimated wire loads
* Routes of 50 to 150 um on metal 1 and 2 at about 0.1 fF/um, more on the long
* bias and trim nets. Ideal capacitors here stand for wiring, not for devices.
* det_sig and det_rep have none, because the detector pair and gain1 abut and
* that wiring is in their extracted layouts.
cwire_rf_in rf_in vss 10f
cwire_rf_bias rf_bias vss 15f
cwire_rep_gate rep_gate vss 15f
cwire_g1p g1p vss 6f
cwire_g1n g1n vss 6f
cwire_g2p g2p vss 6f
cwire_g2n g2n vss 6f
cwire_vbn vbn vss 20f
cwire_vbnc vbnc vss 20f
cwire_dout dout vss 5f

.ends coswake
