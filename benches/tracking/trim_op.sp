tracking bench: operating point of the fixed branch at trim codes $codes
* ----------------------------------------------------------------------------
* trim_op.sp    fujor_ring bias node against trim code, ring disabled
* ----------------------------------------------------------------------------

.include $header
.include $netlist

Vdd      vdd    0  {vdd}
Ven      en     0  {vdd}
Vset     vctrl  0  0.325

* Hold is low and no current flows in the filter's resistor at DC, so its
* node sits at the level of the ring's ibias node.
$rings

.control
op
$prints
.endc

.end
