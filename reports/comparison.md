# KNIP first-stage divider comparison

Every figure is from the extracted netlist (Magic R+C (kit magicrc, ext2spice with extresist)), simulated in ngspice with the kit's models. Corners: tt = mos_tt/hbt_typ/res_typ 27 C nominal supply; ss = mos_ss/hbt_wcs/res_wcs 125 C supply -10 %. Input amplitude is the differential peak (CK-CKB) for CML/ECL and the single-ended peak around VDD/2 for CMOS; each output carries 5 fF. Power is the divider's own supply (the VB reference has its own).

| rival | corner | supply V | current mA | power mW | swing Q p-p V | swing Q-QB p-p V | self-osc. GHz | toggle GHz (at amplitude) | 200 mV band GHz | area um2 | GHz/mW |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cml_div2_tail | tt | 1.20 | 1.99 | 2.39 | 0.599 | 1.197 | 2.78 | 7.77 (400 mV) | 4.2-6.7 | 619.3 | 3.25 |
| cml_div2_tail | ss | 1.08 | 1.22 | 1.32 | 0.379 | 0.758 | 2.52 | 6.34 (400 mV) | 3.7-5.8 | 619.3 | 4.81 |
| cml_div2_pseudo | tt | 1.20 | 2.89 | 3.47 | 0.624 | 1.246 | 3.50 | 10.15 (400 mV) | 4.8-8.9 | 696.7 | 2.92 |
| cml_div2_pseudo | ss | 1.08 | 1.69 | 1.82 | 0.432 | 0.860 | - | 8.13 (400 mV) | 5.0-7.4 | 696.7 | 4.46 |
| tspc_div2 | tt | 1.20 | 0.05 | 0.06 | 1.259 | 2.457 | 0.73 | 4.35 (600 mV) | <=0.5-1.4 | 43.5 | 76.32 |
| tspc_div2 | ss | 1.08 | 0.04 | 0.04 | 1.137 | 2.214 | - | 3.25 (600 mV) | <=0.5-0.9 | 43.5 | 72.31 |
| dfrbp_div2 | tt | 1.20 | 0.06 | 0.07 | 1.277 | 2.447 | - | 2.38 (600 mV) | <=0.5-1.9 | 52.6 | 33.88 |
| dfrbp_div2 | ss | 1.08 | 0.05 | 0.06 | 1.155 | 2.205 | - | 1.49 (600 mV) | <=0.5-1.1 | 52.6 | 26.71 |
| ecl_div2 | tt | 2.50 | 10.60 | 26.50 | 0.506 | 0.914 | 21.97 | 90.00 (400 mV) | 2.8-88.7 | 1587.0 | 3.40 |
| ecl_div2 | ss | 2.25 | 7.56 | 17.01 | 0.419 | 0.759 | 18.19 | 57.56 (400 mV) | 3.1-56.7 | 1587.0 | 3.38 |

**Which first stage.** A 24 GHz radar PLL: at 24 GHz take **ecl_div2**: its 200 mV band holds 24 GHz at tt and ss (26.50 mW at tt). A 77 GHz radar PLL divided by 2 first (38.5 GHz into this stage): at 38.5 GHz take **ecl_div2**: its 200 mV band holds 38.5 GHz at tt and ss (26.50 mW at tt). Figures are from the extracted netlists (Magic R+C (kit magicrc, ext2spice with extresist)); the reference papers' numbers are context only (other processes).

Context only, from the reference papers (other processes, not comparable figures):

| work | node | figures |
|---|---|---|
| Reference [000]: 24 GHz programmable divider, CML ÷2 first stage | 65 nm CMOS | 16-32 GHz input at 200 mV (post-layout simulation); whole divider 7.3 mA from 1.2 V (8.76 mW) |
| Reference [001]: dynamic-logic (TSPC) divider for 5 GHz WLAN | 0.18 um CMOS | 5.15-5.825 GHz; 3.6 mW at 1.8 V; 0.285 mm2 |
