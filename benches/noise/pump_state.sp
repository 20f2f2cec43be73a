noise bench: $title
* ----------------------------------------------------------------------------
* pump_state.sp    PFD, pump and bias noise into vcp held at vmid
* ----------------------------------------------------------------------------

.include $header
.include $netlist

* KLU gives wrong noise figures, so this deck runs on the sparse solver.
.option sparse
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

* blocks, vcp held at vmid and its current read as a voltage of 1 V/A
Xpfd     ref div hold up upb dn dnb vdd 0                   fujor_pfd
Xpump    up upb dn dnb hold vmid ibias vcp vdd 0            fujor_pump
Xbias    vdd ibias ibias_ring vmid 0 0 vdd 0                    fujor_bias
Rring    vdd      ibias_ring  35k
Vfix     vcp      0       dc $vmid ac 1
Hsense   sense    0       Vfix  1

$nodeset

.control
$analysis
.endc

.end
