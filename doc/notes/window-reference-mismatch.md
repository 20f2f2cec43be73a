# Window detector: mismatch of the reference current from the bias

## 1. Seen

The window bench draws mismatch only for the devices of fujor_window, and its thresholds are the ibias_window current times the resistor string. In a scratch run at tt (16 fixed seeds, each device of fujor_bias given a delvtrand with sigma vtsigma/√nfin, ibias_window held at 0.404 V, schematic, pre-layout) the ibias_window current of 3.597 µA spread by 12.9% rms (-23.9 to +17.6%), and vmid of 0.318 V by 11.3% rms. With only Nwindow_copy, Nwindow_copy_stack and Nmirror_diode seeded, the current spread by 14.7% rms. At 0.40 V that is about 52 mV rms of threshold shift for the high comparator and about 30 mV for the low comparator, against the 10 mV at 3 sigma that the window detector's own devices are held to.

## 2. Cause

The pmos copy that feeds the window detector is 4 slvt fins stacked twice, mirrored from the 16-fin Nmirror_diode, and it runs in moderate inversion near 0.9 µA a fin, where gm/I is about 19/V. Its threshold mismatch of several millivolts gives a current error of over 10%, and the string turns that ratio straight into the thresholds. vmid, which comes from a copy of the same kind, spreads by a similar ratio.

## 3. Status

Not fixed. The window detector can't cancel an error of its reference current, so the copy and its diode in fujor_bias need about 40 times the area (or longer stacks at the same current) to bring the current's spread near 2%, because the spread falls with the square root of the area. Until then the threshold margins of the window bench hold for the detector's own mismatch only, and the figures above are the estimate for the bias's share.
