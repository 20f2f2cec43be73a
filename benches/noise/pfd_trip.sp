noise bench: fujor_pfd $title
* ----------------------------------------------------------------------------
* pfd_trip.sp    fujor_pfd stage at a held operating point
* ----------------------------------------------------------------------------

.include $header
.include $netlist
.include $probe

* KLU gives wrong noise figures, so this deck runs on the sparse solver.
.option sparse
.option rshunt=1e9

Vdd      vdd      0       {vdd}

* detector with every node but the stage's own held, pump and bias as load
$pfd
Xpump    up upb dn dnb rst vmid ibias vcp vdd 0             fujor_pump
Xbias    vdd ibias ibias_ring vmid 0 0 vdd 0                    fujor_bias
Rring    vdd      ibias_ring  35k
Vfix     vcp      0       $vmid

$held

.control
set filetype=ascii
$analysis
.endc

.end
