ring bench: fujor_ring bands, gain and power
* ----------------------------------------------------------------------------
* ring.sp    fujor_ring band sweep with its real loads
* ----------------------------------------------------------------------------

.option method=trap

* supplies
Vdd      vdd    0  {vdd}
Vring    vring  0  {vdd}

* oscillator and its bias
Xring    vctrl band0 band1 band2 band3 band4 en ibias ck vring 0  fujor_ring
Xbias    en ibias_cp ibias vmid vdd 0                             fujor_bias
Rpump    vdd ibias_cp  20k

* loads
* The divider cell is wired as cell 0 of the chain and divides by 3.
Xbuffer  ck clk_out vdd 0                          fujor_outbuf
Xdivider ck vdd vdd modout divided vdd 0 vdd modout  fujor_div23
Cout     clk_out  0  50f
Cnext    divided  0  1f
Croute   ck       0  {0.3f*wirescale}

* enable through a kit inverter
Ven      enable     0          PWL(0 {vdd} 0.1n {vdd} 0.12n 0)
Ren      enable     enable_in  1k
Xenable  0 vdd enable_in en    INVx2_ASAP7_75t_R

* control voltage through the loop filter's R3
* Every band code holds vctrl at 0.2, 0.325 and 0.45 V for 0.78 ns plus 41 ps
* per code, two periods at ss. tools/tuning.py finds the plateaus from vset and
* the band pins, and skips the 1.5 ns lead-in at 0 V.
Vset   vset   0 PWL(
+ 0n 0  1.48n 0  1.5n 0.2  2.26n 0.2  2.28n 0.325  3.04n 0.325
+ 3.06n 0.45  3.82n 0.45  3.84n 0.2  4.641n 0.2  4.661n 0.325  5.462n 0.325
+ 5.482n 0.45  6.283n 0.45  6.303n 0.2  7.145n 0.2  7.165n 0.325  8.007n 0.325
+ 8.027n 0.45  8.869n 0.45  8.889n 0.2  9.772n 0.2  9.792n 0.325  10.675n 0.325
+ 10.695n 0.45  11.578n 0.45  11.598n 0.2  12.522n 0.2  12.542n 0.325  13.466n 0.325
+ 13.486n 0.45  14.41n 0.45  14.43n 0.2  15.395n 0.2  15.415n 0.325  16.38n 0.325
+ 16.4n 0.45  17.365n 0.45  17.385n 0.2  18.391n 0.2  18.411n 0.325  19.417n 0.325
+ 19.437n 0.45  20.443n 0.45  20.463n 0.2  21.51n 0.2  21.53n 0.325  22.577n 0.325
+ 22.597n 0.45  23.644n 0.45  23.664n 0.2  24.752n 0.2  24.772n 0.325  25.86n 0.325
+ 25.88n 0.45  26.968n 0.45  26.988n 0.2  28.117n 0.2  28.137n 0.325  29.266n 0.325
+ 29.286n 0.45  30.415n 0.45  30.435n 0.2  31.605n 0.2  31.625n 0.325  32.795n 0.325
+ 32.815n 0.45  33.985n 0.45  34.005n 0.2  35.216n 0.2  35.236n 0.325  36.447n 0.325
+ 36.467n 0.45  37.678n 0.45  37.698n 0.2  38.95n 0.2  38.97n 0.325  40.222n 0.325
+ 40.242n 0.45  41.494n 0.45  41.514n 0.2  42.807n 0.2  42.827n 0.325  44.12n 0.325
+ 44.14n 0.45  45.433n 0.45  45.453n 0.2  46.787n 0.2  46.807n 0.325  48.141n 0.325
+ 48.161n 0.45  49.495n 0.45  49.515n 0.2  50.89n 0.2  50.91n 0.325  52.285n 0.325
+ 52.305n 0.45  53.68n 0.45  53.7n 0.2  55.116n 0.2  55.136n 0.325  56.552n 0.325
+ 56.572n 0.45  57.988n 0.45  58.008n 0.2  59.465n 0.2  59.485n 0.325  60.942n 0.325
+ 60.962n 0.45  62.419n 0.45  62.439n 0.2  63.937n 0.2  63.957n 0.325  65.455n 0.325
+ 65.475n 0.45  66.973n 0.45  66.993n 0.2  68.532n 0.2  68.552n 0.325  70.091n 0.325
+ 70.111n 0.45  71.65n 0.45  71.67n 0.2  73.25n 0.2  73.27n 0.325  74.85n 0.325
+ 74.87n 0.45  76.45n 0.45  76.47n 0.2  78.091n 0.2  78.111n 0.325  79.732n 0.325
+ 79.752n 0.45  81.373n 0.45  81.393n 0.2  83.055n 0.2  83.075n 0.325  84.737n 0.325
+ 84.757n 0.45  86.419n 0.45  86.439n 0.2  88.142n 0.2  88.162n 0.325  89.865n 0.325
+ 89.885n 0.45  91.588n 0.45  91.608n 0.2  93.352n 0.2  93.372n 0.325  95.116n 0.325
+ 95.136n 0.45  96.88n 0.45  96.9n 0.2  98.685n 0.2  98.705n 0.325  100.49n 0.325
+ 100.51n 0.45  102.295n 0.45  102.315n 0.2  104.141n 0.2  104.161n 0.325  105.987n 0.325
+ 106.007n 0.45  107.833n 0.45  107.853n 0.2  109.72n 0.2  109.74n 0.325  111.607n 0.325
+ 111.627n 0.45  113.494n 0.45  113.514n 0.2  115.422n 0.2  115.442n 0.325  117.35n 0.325
+ 117.37n 0.45  119.278n 0.45  119.298n 0.2  121.247n 0.2  121.267n 0.325  123.216n 0.325
+ 123.236n 0.45  125.185n 0.45  125.205n 0.2  127.195n 0.2  127.215n 0.325  129.205n 0.325
+ 129.225n 0.45  131.215n 0.45  131.235n 0.2  133.266n 0.2  133.286n 0.325  135.317n 0.325
+ 135.337n 0.45
+ )
R3       vset  vctrl  16k

* band code
Vband0 code0  0 PWL(
+ 0n 0  3.82n 0  3.84n {vdd}  6.283n {vdd}  6.303n 0  8.869n 0
+ 8.889n {vdd}  11.578n {vdd}  11.598n 0  14.41n 0  14.43n {vdd}  17.365n {vdd}
+ 17.385n 0  20.443n 0  20.463n {vdd}  23.644n {vdd}  23.664n 0  26.968n 0
+ 26.988n {vdd}  30.415n {vdd}  30.435n 0  33.985n 0  34.005n {vdd}  37.678n {vdd}
+ 37.698n 0  41.494n 0  41.514n {vdd}  45.433n {vdd}  45.453n 0  49.495n 0
+ 49.515n {vdd}  53.68n {vdd}  53.7n 0  57.988n 0  58.008n {vdd}  62.419n {vdd}
+ 62.439n 0  66.973n 0  66.993n {vdd}  71.65n {vdd}  71.67n 0  76.45n 0
+ 76.47n {vdd}  81.373n {vdd}  81.393n 0  86.419n 0  86.439n {vdd}  91.588n {vdd}
+ 91.608n 0  96.88n 0  96.9n {vdd}  102.295n {vdd}  102.315n 0  107.833n 0
+ 107.853n {vdd}  113.494n {vdd}  113.514n 0  119.278n 0  119.298n {vdd}  125.185n {vdd}
+ 125.205n 0  131.215n 0  131.235n {vdd}
+ )
Rband0   code0  band0  1k
Vband1 code1  0 PWL(
+ 0n 0  6.283n 0  6.303n {vdd}  11.578n {vdd}  11.598n 0  17.365n 0
+ 17.385n {vdd}  23.644n {vdd}  23.664n 0  30.415n 0  30.435n {vdd}  37.678n {vdd}
+ 37.698n 0  45.433n 0  45.453n {vdd}  53.68n {vdd}  53.7n 0  62.419n 0
+ 62.439n {vdd}  71.65n {vdd}  71.67n 0  81.373n 0  81.393n {vdd}  91.588n {vdd}
+ 91.608n 0  102.295n 0  102.315n {vdd}  113.494n {vdd}  113.514n 0  125.185n 0
+ 125.205n {vdd}
+ )
Rband1   code1  band1  1k
Vband2 code2  0 PWL(
+ 0n 0  11.578n 0  11.598n {vdd}  23.644n {vdd}  23.664n 0  37.678n 0
+ 37.698n {vdd}  53.68n {vdd}  53.7n 0  71.65n 0  71.67n {vdd}  91.588n {vdd}
+ 91.608n 0  113.494n 0  113.514n {vdd}
+ )
Rband2   code2  band2  1k
Vband3 code3  0 PWL(
+ 0n 0  23.644n 0  23.664n {vdd}  53.68n {vdd}  53.7n 0  91.588n 0
+ 91.608n {vdd}
+ )
Rband3   code3  band3  1k
Vband4 code4  0 PWL(
+ 0n 0  53.68n 0  53.7n {vdd}
+ )
Rband4   code4  band4  1k

* fujor_div23 has no DC operating point when cold, so the run starts from uic.
.control
tran 1p 137.388n 0 2p uic
wrdata ring.dat v(ck) i(vring) v(vset) v(band0) v(band1) v(band2) v(band3) v(band4)
wrdata ring_start.dat v(en) v(ck)
.endc

.end
