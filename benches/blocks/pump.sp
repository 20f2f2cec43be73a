blocks bench: $title
* ----------------------------------------------------------------------------
* pump.sp    PFD, pump and filter for the block figures
* ----------------------------------------------------------------------------

.include $header
.include $netlist

* At -40 C the PFD stacks leave the operating point singular without rshunt.
.option rshunt=1e9

Vdd      vdd      0       {vdd}

* reference, divider and hold through a source resistance and a kit inverter
Vref     ref_in   0       $reference
Rref     ref_in   ref_r   1k
Xref     0 vdd ref_r ref  INVx2_ASAP7_75t_R
Vdiv     div_in   0       $divider
Rdiv     div_in   div_r   1k
Xdiv     0 vdd div_r div  INVx2_ASAP7_75t_R
Vhold    hold_in  0       $hold
Rhold    hold_in  hold_r  1k
Xhold    0 vdd hold_r hold  INVx2_ASAP7_75t_R

* blocks
Xpfd     ref div hold up upb dn dnb vdd 0                   fujor_pfd
Xpump    up upb dn dnb hold vmid ibias vcp_pump vdd 0       fujor_pump
Vsense   vcp_pump vcp 0
Xfilter  vcp vctrl 0                                        fujor_filter
Xbias    vdd ibias ibias_ring vmid 0 0 vdd 0                    fujor_bias

* ring stand-ins: control input from the input run, bias diode as in the pump bench
Cring    vctrl    0       $input
Rring    vdd      ibias_ring  35k

$fixture

.control
$analysis
.endc

.end
