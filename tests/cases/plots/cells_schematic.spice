* The cells of bench thd
* cfia_core
.subckt cfia_core inp inn outp outn fp fn vdd vss ibn_in ibp_in ibn_fb ibp_fb
.ends cfia_core

* cfia_summing
.subckt cfia_summing fp fn outp outn cmc vdd vss ibn ibp pd pdb
.ends cfia_summing
