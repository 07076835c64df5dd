<!-- written by char/compare.tcl (make compare) from lib/ at commit f71dc86 and the kit's sg13g2_stdcell Liberty -->

# Tri-state drivers against the kit

Each figure is ours/the kit's, at 0.0966 ns and N times 0.0234 pF for a drive-N cell, read off each table by straight lines between its index points, the kit's at that load plus its Z capacitance for the edge, since its three-state tables are indexed so. Delay and slew are the largest over the A to Z and enable arcs. Capacitance is in fF and leakage in pW, the mean over the states with the driver on (TE_B low) and off (TE_B high); the kit's Liberty gives no state with the driver off.

| cell | kit cell | corner | load (pF) | area (um2) | worst delay (ns) | ratio | worst arc | worst slew (ns) | A (fF) | TE_B (fF) | leakage on (pW) | leakage off (pW) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ns_tinv_1 | sg13g2_einvn_2 | typ_1p20V_25C | 0.0234 | 9.072/16.33 | 0.2105/0.1270 | 1.66 | A cell_rise | 0.2298/0.1173 | 3.38/4.08 | 3.89/4.86 | 117.4/240.4 | 82.4/- |
| ns_tinv_2 | sg13g2_einvn_2 | typ_1p20V_25C | 0.0468 | 14.515/16.33 | 0.2036/0.2007 | 1.01 | A cell_rise | 0.2229/0.2050 | 6.03/4.08 | 6.03/4.86 | 224.1/240.4 | 132.1/- |
| ns_tinv_4 | sg13g2_einvn_4 | typ_1p20V_25C | 0.0936 | 21.773/23.587 | 0.2037/0.2008 | 1.01 | A cell_rise | 0.2228/0.2051 | 11.87/7.96 | 9.13/9.06 | 423.1/477.3 | 205.1/- |
| ns_tbuf_2 | sg13g2_ebufn_2 | typ_1p20V_25C | 0.0468 | 16.33/18.144 | 0.2591/0.2580 | 1.00 | A cell_rise | 0.2273/0.2060 | 4.51/2.62 | 5.28/6.38 | 262.4/310.2 | 168.2/162.6 |
| ns_tinv_1 | sg13g2_einvn_2 | slow_1p08V_125C | 0.0234 | 9.072/16.33 | 0.3141/0.1845 | 1.70 | A cell_rise | 0.3575/0.1742 | 3.27/4.01 | 3.73/4.53 | 364.2/697.5 | 544.7/- |
| ns_tinv_2 | sg13g2_einvn_2 | slow_1p08V_125C | 0.0468 | 14.515/16.33 | 0.3025/0.2932 | 1.03 | TE_B cell_rise | 0.3456/0.3130 | 5.79/4.01 | 5.75/4.53 | 705.0/697.5 | 887.8/- |
| ns_tinv_4 | sg13g2_einvn_4 | slow_1p08V_125C | 0.0936 | 21.773/23.587 | 0.3025/0.2929 | 1.03 | A cell_rise | 0.3453/0.3132 | 11.39/7.80 | 8.67/8.43 | 1333.0/1402.5 | 1409.8/- |
| ns_tbuf_2 | sg13g2_ebufn_2 | slow_1p08V_125C | 0.0468 | 16.33/18.144 | 0.3900/0.4248 | 0.92 | A cell_rise | 0.3528/0.3182 | 4.42/2.44 | 5.04/5.99 | 903.4/1014.8 | 1137.2/849.1 |
