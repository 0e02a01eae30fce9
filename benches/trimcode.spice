* -----------------------------------------------------------------------------
* trimcode.spice    refuses a trim code outside 0 to 15
* -----------------------------------------------------------------------------

* A code of 17 would drive trim3 to twice vdd and still give a met row. The
* diode names a model that does not exist, so ngspice stops on this line.
.if ((code < 0) || (code > 15) || (code != floor(code)))
dtrim_code_outside_0_to_15 0 0 trim_code_outside_0_to_15
.endif
