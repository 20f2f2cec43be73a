* ----------------------------------------------------------------------------
* power.sp    divider supply current at a fixed modulus
* ----------------------------------------------------------------------------

.include clock.sp
.include loads.sp

* modulus 16 from tie cells on the divider supply, which also feeds cell 3 through p4
xtie0 0 vdd_divider p0 TIELOx1_ASAP7_75t_R
xtie1 0 vdd_divider p1 TIELOx1_ASAP7_75t_R
xtie2 0 vdd_divider p2 TIELOx1_ASAP7_75t_R
xtie3 0 vdd_divider p3 TIELOx1_ASAP7_75t_R
xtie4 0 vdd_divider p4 TIEHIx1_ASAP7_75t_R

.control
tran 1p $stop 0 $maxstep uic
set wr_singlescale
wrdata $data v(ck) v(out) i(vdivider)
.endc
