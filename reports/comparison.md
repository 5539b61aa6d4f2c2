# KNIP first-stage divider comparison

Every figure is from the extracted netlist (Magic R+C (kit magicrc, ext2spice with extresist)), simulated in ngspice with the kit's models. Corners: tt = mos_tt/hbt_typ/res_typ 27 C nominal supply; ss = mos_ss/hbt_wcs/res_wcs 125 C supply -10 %. Input amplitude is the differential peak (CK-CKB) for CML/ECL and the single-ended peak around VDD/2 for CMOS; each output carries 5 fF. Power is the divider's own supply (the VB reference has its own).

| rival | corner | supply V | current mA | power mW | swing Q p-p V | swing Q-QB p-p V | self-osc. GHz | toggle GHz (at amplitude) | 200 mV band GHz | area um2 | GHz/mW |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cml_div2_tail | tt | 1.20 | 2.18 | 2.61 | 0.557 | 1.107 | 4.93 | 13.50 (400 mV) | 7.1-12.2 | 725.8 | 5.16 |
| cml_div2_tail | ss | 1.08 | 1.31 | 1.41 | 0.394 | 0.781 | - | 9.11 (400 mV) | 6.1-8.0 | 725.8 | 6.46 |
| cml_div2_pseudo | tt | 1.20 | 3.10 | 3.72 | 0.625 | 1.238 | 4.23 | 12.81 (400 mV) | 5.3-11.3 | 766.1 | 3.45 |
| cml_div2_pseudo | ss | 1.08 | 1.81 | 1.95 | 0.470 | 0.896 | - | 9.56 (400 mV) | 5.5-8.5 | 766.1 | 4.90 |
| tspc_div2 | tt | 1.20 | 0.05 | 0.06 | 1.267 | 2.465 | - | 3.83 (600 mV) | <=0.5-1.3 | 43.5 | 63.80 |
| tspc_div2 | ss | 1.08 | 0.02 | 0.02 | 1.145 | 2.223 | - | 2.68 (600 mV) | <=0.5-0.7 | 43.5 | 110.58 |
| dfrbp_div2 | tt | 1.20 | 0.06 | 0.07 | 1.281 | 2.451 | - | 2.38 (600 mV) | <=0.5-1.8 | 52.6 | 31.84 |
| dfrbp_div2 | ss | 1.08 | 0.05 | 0.06 | 1.160 | 2.209 | - | 1.47 (600 mV) | <=0.5-1.1 | 52.6 | 24.90 |
| ecl_div2 | tt | 2.50 | 10.90 | 27.26 | 0.551 | 1.008 | 27.37 | 102.77 (400 mV) | 4.3-102.4 | 1917.6 | 3.77 |
| ecl_div2 | ss | 2.25 | 7.72 | 17.37 | 0.420 | 0.779 | 21.61 | 66.86 (400 mV) | 4.4-66.1 | 1917.6 | 3.85 |

**Which first stage.** A 24 GHz radar PLL: at 24 GHz take **ecl_div2**: its 200 mV band holds 24 GHz at tt and ss (27.26 mW at tt). A 77 GHz radar PLL divided by 2 first (38.5 GHz into this stage): at 38.5 GHz take **ecl_div2**: its 200 mV band holds 38.5 GHz at tt and ss (27.26 mW at tt). Figures are from the extracted netlists (Magic R+C (kit magicrc, ext2spice with extresist)); the reference papers' numbers are context only (other processes).

Context only, from the reference papers (other processes, not comparable figures):

| work | node | figures |
|---|---|---|
| Reference [000]: 24 GHz programmable divider, CML ÷2 first stage | 65 nm CMOS | 16-32 GHz input at 200 mV (post-layout simulation); whole divider 7.3 mA from 1.2 V (8.76 mW) |
| Reference [001]: dynamic-logic (TSPC) divider for 5 GHz WLAN | 0.18 um CMOS | 5.15-5.825 GHz; 3.6 mW at 1.8 V; 0.285 mm2 |
