* The cells of bench comp
* cfia_comparator
.subckt cfia_comparator inp inn clk out vdd vdd_logic vss
.ends cfia_comparator
