# KNIP first-stage divider comparison

Every figure is from the extracted netlist (Magic R+C (kit magicrc, ext2spice with extresist)), simulated in ngspice with the kit's models, and read from `reports/measurements.json`. Corners: typ = mos_tt / hbt_typ / res_typ, 25 C; slow = mos_ss / hbt_wcs / res_wcs, 125 C; at slow every supply and clock common mode is 0.90 x typ's. Input amplitude is the differential peak (CK-CKB) for CML/ECL and, for CMOS, the single-ended peak around the clock's DC level (VDD/2); 'clock CM' is that common mode or DC level at the corner. Each output carries 5 fF. Current, power, energy per output cycle (two input periods), Q-QB swing and clock-to-Q delay are taken at the input frequency in 'point', at the toggle amplitude; power is the divider's own supply (the VB reference has its own). The highest toggle rate ends where division does, or, marked 'swing', where the output Q-QB swing falls below 0.2 x VDD while it still divides (to the rate after 'divides to', judged at 0.05 x VDD); GHz/mW is that rate per mW at the point. Self-oscillation is the output frequency with the clock held at its common mode; 'none above' gives the lowest rate the run would have seen. A 200 mV band starting with '<=' starts at the grid's lowest point and divides lower still.

| rival | corner | supply V | clock CM V | point GHz | current mA | power mW | energy fJ/cycle | swing Q-QB p-p V | delay ps | self-osc. GHz | toggle GHz | 200 mV band GHz | area um2 | GHz/mW |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cml_div2_tail | typ | 1.20 | 0.800 | 6 | 2.18 | 2.61 | 871 | 1.107 | 38.5 | 4.92 (output) | 13.5 (400 mV) | 6.96-12.2 | 725.8 | 5.17 |
| cml_div2_tail | slow | 1.08 | 0.720 | 4 | 1.31 | 1.41 | 705 | 0.781 | 44.4 | none above 2 | 9.19 (400 mV) | 6.18-8 | 725.8 | 6.52 |
| cml_div2_pseudo | typ | 1.20 | 0.750 | 6 | 3.09 | 3.71 | 1237 | 1.236 | 40.2 | 4.22 (output) | 12.7 (400 mV) | 5.22-11.3 | 766.1 | 3.43 |
| cml_div2_pseudo | slow | 1.08 | 0.675 | 4 | 1.81 | 1.95 | 977 | 0.896 | 50.0 | none above 2 | 9.56 (400 mV, swing; divides to 9.95) | 5.54-8.32 | 766.1 | 4.89 |
| tspc_div2 | typ | 1.20 | 0.600 | 2 | 0.0546 | 0.0656 | 65.6 | 2.470 | 205.8 | 0.593 (output) | 3.88 (600 mV) | <=0.5-1.55 | 49.0 | 59.2 |
| tspc_div2 | slow | 1.08 | 0.540 | 1 | 0.0248 | 0.0268 | 53.6 | 2.231 | 342.0 | 0.319 (output) | 2.64 (600 mV) | <=0.5-0.924 | 49.0 | 98.5 |
| dfrbp_div2 | typ | 1.20 | 0.600 | 1 | 0.0623 | 0.0747 | 149 | 2.451 | 276.0 | none above 0.2 | 2.39 (600 mV) | <=0.5-1.78 | 52.6 | 32.0 |
| dfrbp_div2 | slow | 1.08 | 0.540 | 1 | 0.0547 | 0.0590 | 118 | 2.209 | 395.1 | none above 0.2 | 1.46 (600 mV) | <=0.5-1.08 | 52.6 | 24.7 |
| ecl_div2 | typ | 2.50 | 1.600 | 50 | 10.9 | 27.3 | 1093 | 1.010 | 5.8 | 27.4 (output) | 102.0 (400 mV) | 4.27-102.0 | 1917.6 | 3.73 |
| ecl_div2 | slow | 2.25 | 1.440 | 30 | 7.73 | 17.4 | 1159 | 0.779 | 7.7 | 21.6 (output) | 66.2 (400 mV, swing; divides to 74.6) | 4.44-64.9 | 1917.6 | 3.81 |

Against the kit flop wired as a ÷2 (dfrbp_div2) on this bench, tspc_div2 toggles 1.62x as fast at typ and 1.81x as fast at slow (on the square-clock row bench of its datasheet: 2.54x at typ and 2.48x at slow).

**Which first stage.** A 24 GHz radar PLL: at 24 GHz take **ecl_div2**: its 200 mV band holds 24 GHz at typ and slow (27.3 mW at typ). A 77 GHz radar PLL divided by 2 first (38.5 GHz into this stage): at 38.5 GHz take **ecl_div2**: its 200 mV band holds 38.5 GHz at typ and slow (27.3 mW at typ). Figures are from the extracted netlists (Magic R+C (kit magicrc, ext2spice with extresist)); the reference papers' numbers are context only (other processes).

Context only, from the reference papers (other processes, not comparable figures):

| work | node | figures |
|---|---|---|
| "A 24 GHz programmable frequency divider in 65-nm CMOS", sections 2.1 (pseudo-differential latch ÷2) and 3, Table 1 | 65 nm CMOS | 16-32 GHz input at 200 mV (post-layout simulation); whole divider 7.3 mA from 1.2 V (8.76 mW) |
| "A Dynamic-Logic Frequency Divider for 5-GHz WLAN", abstract: dynamic-logic (TSPC) divider | 0.18 um CMOS | 5.15-5.825 GHz; 3.6 mW at 1.8 V; 0.285 mm2 |
