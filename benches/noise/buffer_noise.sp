noise bench: reference inverter $title
* ----------------------------------------------------------------------------
* buffer_noise.sp    kit inverter ahead of the PFD reference input
* ----------------------------------------------------------------------------

.include $header
.include $netlist

.option sparse
.option rshunt=1e9

Vdd      vdd      0       {vdd}

* reference through a source resistance and the kit inverter, PFD as its load
Vref     ref_in   0       $reference
Rref     ref_in   ref_r   1k
Xref     0 vdd ref_r ref  INVx2_ASAP7_75t_R
Xpfd     ref 0 vdd up upb dn dnb vdd 0  fujor_pfd

.control
$analysis
.endc

.end
