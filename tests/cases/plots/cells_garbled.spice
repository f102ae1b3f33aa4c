.subckt cfia_core inp inn outp outn fp fn vdd vss ibn_in ibp_in ibn_fb ibp_fb
.ends cfia_core
