noise bench: fujor_ring noise at held stage voltages, band $band
* ----------------------------------------------------------------------------
* ring_noise.sp    fujor_ring noise currents into its stage nodes
* ----------------------------------------------------------------------------

.include $header
.include $netlist
.include $probe

* KLU gives wrong noise figures, so this deck runs on the sparse solver.
.option sparse

* The held points are solved at reltol 1e-5. At the default reltol, and
* again at 1e-4 after a change of the filter, one point at tt with stage 3
* near the restorer's trip point ended on a singular solution and gave a held
* current of about 2e16 A. At 1e-5 the other points move by under 1e-7.
.option reltol=1e-5

Vdd      vdd    0  {vdd}
Vring    vring  0  {vdd}

* oscillator and its bias, enabled
Xring    vctrl band0 band1 band2 band3 band4 en hold ibias ck vring 0 stage1 stage2 stage3  fujor_ring_probe
Xbias    en ibias_cp ibias vmid ibias_trim 0 vdd 0                                            fujor_bias
Xtrim    0 0 0 0 0 0 vdd ibias_trim ibias vdd 0                                               fujor_trim
Rpump    vdd ibias_cp  20k
Vctrl    vctrl  0  dc $vctrl ac 1

* enable and band code through 1k from DC, so no kit cell adds its own noise
Ven      enable  0    {vdd}
Ren      enable  en   1k
Rhold    hold    0    1k
$bands

* stage nodes held, each current read as a voltage of 1 V/A
Vhold1   stage1  held1  0
Vheld1   held1   0      dc 0
Hsense1  sense1  0      Vhold1  1
Vhold2   stage2  held2  0
Vheld2   held2   0      dc 0
Hsense2  sense2  0      Vhold2  1
Vhold3   stage3  held3  0
Vheld3   held3   0      dc 0
Hsense3  sense3  0      Vhold3  1

.control
set filetype=ascii
$points
.endc

.end
