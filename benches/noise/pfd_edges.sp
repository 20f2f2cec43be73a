noise bench: fujor_pfd edges at zero lag
* ----------------------------------------------------------------------------
* pfd_edges.sp    fujor_pfd edges into the pump, every node written
* ----------------------------------------------------------------------------

.include $header
.include $netlist
.include $probe

* At -40 C the PFD stacks leave the operating point singular without rshunt.
.option rshunt=1e9

Vdd      vdd      0       {vdd}

* reference and divider through a source resistance and a kit inverter
Vref     ref_in   0       $reference
Rref     ref_in   ref_r   1k
Xref     0 vdd ref_r ref  INVx2_ASAP7_75t_R
Vdiv     div_in   0       $divider
Rdiv     div_in   div_r   1k
Xdiv     0 vdd div_r div  INVx2_ASAP7_75t_R
Vhold    hold_in  0       {vdd}
Rhold    hold_in  hold_r  1k
Xhold    0 vdd hold_r hold  INVx2_ASAP7_75t_R

* detector, with the pump and its bias as load and vcp held at vmid
$pfd
Xpump    up upb dn dnb hold vmid ibias vcp vdd 0            fujor_pump
Xbias    vdd ibias ibias_ring vmid 0 0 vdd 0                    fujor_bias
Rring    vdd      ibias_ring  35k
Vfix     vcp      0       $vmid

.control
tran 1p $stop 0 $step
set wr_singlescale
wrdata $data $nodes
.endc

.end
