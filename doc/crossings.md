# Crossings

Each block's shortest bench was run once at the crossings of the supply, temperature and
process ranges, and at MOS corners against the opposite passives, without mismatch. The
tables are written by tools/crossings.py (`make crossings`) from the rows that signoff
printed. CI does not run them. The benches are tcmp_energy, bcmp_delay, bpre_memory, bootsw_ron, sampctl_edges, sampctl_leak, vxgen_settle, dacdrv_settle, dac_weights.

| crossing | MOS | vdd | temperature | res, cap | command |
|---|---|---|---|---|---|
| ss_1v08_85c | ss | 1.08 V | 85 C | wcs | `signoff sim build/crossings/crossings.toml tcmp_energy bcmp_delay bpre_memory bootsw_ron sampctl_edges sampctl_leak vxgen_settle dacdrv_settle dac_weights --corner ss_1v08_85c --out build/crossings/ss_1v08_85c` |
| ff_1v32_m40c | ff | 1.32 V | -40 C | bcs | `signoff sim build/crossings/crossings.toml tcmp_energy bcmp_delay bpre_memory bootsw_ron sampctl_edges sampctl_leak vxgen_settle dacdrv_settle dac_weights --corner ff_1v32_m40c --out build/crossings/ff_1v32_m40c` |
| ff_1v08_85c | ff | 1.08 V | 85 C | bcs | `signoff sim build/crossings/crossings.toml tcmp_energy bcmp_delay bpre_memory bootsw_ron sampctl_edges sampctl_leak vxgen_settle dacdrv_settle dac_weights --corner ff_1v08_85c --out build/crossings/ff_1v08_85c` |
| ss_1v32_m40c | ss | 1.32 V | -40 C | wcs | `signoff sim build/crossings/crossings.toml tcmp_energy bcmp_delay bpre_memory bootsw_ron sampctl_edges sampctl_leak vxgen_settle dacdrv_settle dac_weights --corner ss_1v32_m40c --out build/crossings/ss_1v32_m40c` |
| sf_1v08_27c | sf | 1.08 V | 27 C | typ | `signoff sim build/crossings/crossings.toml tcmp_energy bcmp_delay bpre_memory bootsw_ron sampctl_edges sampctl_leak vxgen_settle dacdrv_settle dac_weights --corner sf_1v08_27c --out build/crossings/sf_1v08_27c` |
| sf_1v32_27c | sf | 1.32 V | 27 C | typ | `signoff sim build/crossings/crossings.toml tcmp_energy bcmp_delay bpre_memory bootsw_ron sampctl_edges sampctl_leak vxgen_settle dacdrv_settle dac_weights --corner sf_1v32_27c --out build/crossings/sf_1v32_27c` |
| fs_1v08_27c | fs | 1.08 V | 27 C | typ | `signoff sim build/crossings/crossings.toml tcmp_energy bcmp_delay bpre_memory bootsw_ron sampctl_edges sampctl_leak vxgen_settle dacdrv_settle dac_weights --corner fs_1v08_27c --out build/crossings/fs_1v08_27c` |
| fs_1v32_27c | fs | 1.32 V | 27 C | typ | `signoff sim build/crossings/crossings.toml tcmp_energy bcmp_delay bpre_memory bootsw_ron sampctl_edges sampctl_leak vxgen_settle dacdrv_settle dac_weights --corner fs_1v32_27c --out build/crossings/fs_1v32_27c` |
| ss_bcs_1v08_m40c | ss | 1.08 V | -40 C | bcs | `signoff sim build/crossings/crossings.toml tcmp_energy bcmp_delay bpre_memory bootsw_ron sampctl_edges sampctl_leak vxgen_settle dacdrv_settle dac_weights --corner ss_bcs_1v08_m40c --out build/crossings/ss_bcs_1v08_m40c` |
| ff_wcs_1v32_85c | ff | 1.32 V | 85 C | wcs | `signoff sim build/crossings/crossings.toml tcmp_energy bcmp_delay bpre_memory bootsw_ron sampctl_edges sampctl_leak vxgen_settle dacdrv_settle dac_weights --corner ff_wcs_1v32_85c --out build/crossings/ff_wcs_1v32_85c` |

| block | crossing | row | figure | limit | status |
|---|---|---|---|---|---|
| bpre, blatch, cmpgate | ss_1v08_85c | binary_decision | 5.315 ns | at most 50 | met |
| tcmp | ss_1v08_85c | ternary_energy | 75.4988 fJ | at most 150 | met |
| dacarray | ss_1v08_85c | review_dac_weights | 0.005 LSB | at most 0.05 | met on the schematic |
| sampctl | ss_1v08_85c | review_top_to_switch | 5.1507 ns | at least 2 | met on the schematic |
| sampctl | ss_1v08_85c | review_switch_to_driver | 0.9097 ns | at least 0 | met on the schematic |
| sampctl | ss_1v08_85c | review_driver_to_switch | 0.77784 ns | at least 0 | met on the schematic |
| sampctl | ss_1v08_85c | review_switch_to_top | 0.37568 ns | at least 0 | met on the schematic |
| sampctl | ss_1v08_85c | review_top_leakage | 0.0036459 LSB | at most 0.25 | met on the schematic |
| bpre | ss_1v08_85c | review_preamp_memory | 0.00851561 LSB | at most 0.1 | met |
| bootsw | ss_1v08_85c | bootsw_ron | 443.003 ohm | at most 500 | met on the schematic |
| dacdrv, dachold, ctlinv | ss_1v08_85c | dac_driver_settling | 0.000618904 LSB | at most 0.1 | met on the schematic |
| vxgen | ss_1v08_85c | vx_settling | 1.3764 mV | at most 10 | met on the schematic |
| bpre, blatch, cmpgate | ff_1v32_m40c | binary_decision | 1.16273 ns | at most 50 | met |
| tcmp | ff_1v32_m40c | ternary_energy | 116.645 fJ | at most 150 | met |
| dacarray | ff_1v32_m40c | review_dac_weights | 0.0038 LSB | at most 0.05 | met on the schematic |
| sampctl | ff_1v32_m40c | review_top_to_switch | 2.0984 ns | at least 2 | met on the schematic |
| sampctl | ff_1v32_m40c | review_switch_to_driver | 0.3117 ns | at least 0 | met on the schematic |
| sampctl | ff_1v32_m40c | review_driver_to_switch | 0.34273 ns | at least 0 | met on the schematic |
| sampctl | ff_1v32_m40c | review_switch_to_top | 0.15842 ns | at least 0 | met on the schematic |
| sampctl | ff_1v32_m40c | review_top_leakage | 0.00274792 LSB | at most 0.25 | met on the schematic |
| bpre | ff_1v32_m40c | review_preamp_memory | 0.00359859 LSB | at most 0.1 | met |
| bootsw | ff_1v32_m40c | bootsw_ron | 226.913 ohm | at most 500 | met on the schematic |
| dacdrv, dachold, ctlinv | ff_1v32_m40c | dac_driver_settling | 0.000258126 LSB | at most 0.1 | met on the schematic |
| vxgen | ff_1v32_m40c | vx_settling | 0.8799 mV | at most 10 | met on the schematic |
| bpre, blatch, cmpgate | ff_1v08_85c | binary_decision | 1.99554 ns | at most 50 | met |
| tcmp | ff_1v08_85c | ternary_energy | 81.1059 fJ | at most 150 | met |
| dacarray | ff_1v08_85c | review_dac_weights | 0.0038 LSB | at most 0.05 | met on the schematic |
| sampctl | ff_1v08_85c | review_top_to_switch | 4.0644 ns | at least 2 | met on the schematic |
| sampctl | ff_1v08_85c | review_switch_to_driver | 0.6171 ns | at least 0 | met on the schematic |
| sampctl | ff_1v08_85c | review_driver_to_switch | 0.46987 ns | at least 0 | met on the schematic |
| sampctl | ff_1v08_85c | review_switch_to_top | 0.21773 ns | at least 0 | met on the schematic |
| sampctl | ff_1v08_85c | review_top_leakage | 0.0563096 LSB | at most 0.25 | met on the schematic |
| bpre | ff_1v08_85c | review_preamp_memory | 0.00517475 LSB | at most 0.1 | met |
| bootsw | ff_1v08_85c | bootsw_ron | 374.599 ohm | at most 500 | met on the schematic |
| dacdrv, dachold, ctlinv | ff_1v08_85c | dac_driver_settling | 0.0010692 LSB | at most 0.1 | met on the schematic |
| vxgen | ff_1v08_85c | vx_settling | 4.2905 mV | at most 10 | met on the schematic |
| bpre, blatch, cmpgate | ss_1v32_m40c | binary_decision | 1.89179 ns | at most 50 | met |
| tcmp | ss_1v32_m40c | ternary_energy | 114.228 fJ | at most 150 | met |
| dacarray | ss_1v32_m40c | review_dac_weights | 0.005 LSB | at most 0.05 | met on the schematic |
| sampctl | ss_1v32_m40c | review_top_to_switch | 2.4942 ns | at least 2 | met on the schematic |
| sampctl | ss_1v32_m40c | review_switch_to_driver | 0.4199 ns | at least 0 | met on the schematic |
| sampctl | ss_1v32_m40c | review_driver_to_switch | 0.51604 ns | at least 0 | met on the schematic |
| sampctl | ss_1v32_m40c | review_switch_to_top | 0.23952 ns | at least 0 | met on the schematic |
| sampctl | ss_1v32_m40c | review_top_leakage | 0.00271572 LSB | at most 0.25 | met on the schematic |
| bpre | ss_1v32_m40c | review_preamp_memory | 0.0045642 LSB | at most 0.1 | met |
| bootsw | ss_1v32_m40c | bootsw_ron | 241.866 ohm | at most 500 | met on the schematic |
| dacdrv, dachold, ctlinv | ss_1v32_m40c | dac_driver_settling | 0.0004212 LSB | at most 0.1 | met on the schematic |
| vxgen | ss_1v32_m40c | vx_settling | 1.1972 mV | at most 10 | met on the schematic |
| bpre, blatch, cmpgate | sf_1v08_27c | binary_decision | 2.62389 ns | at most 50 | met |
| tcmp | sf_1v08_27c | ternary_energy | 73.6421 fJ | at most 150 | met |
| dacarray | sf_1v08_27c | review_dac_weights | 0.0018 LSB | at most 0.05 | met on the schematic |
| sampctl | sf_1v08_27c | review_top_to_switch | 3.68 ns | at least 2 | met on the schematic |
| sampctl | sf_1v08_27c | review_switch_to_driver | 0.5776 ns | at least 0 | met on the schematic |
| sampctl | sf_1v08_27c | review_driver_to_switch | 0.61261 ns | at least 0 | met on the schematic |
| sampctl | sf_1v08_27c | review_switch_to_top | 0.25494 ns | at least 0 | met on the schematic |
| sampctl | sf_1v08_27c | review_top_leakage | 0.00265221 LSB | at most 0.25 | met on the schematic |
| bpre | sf_1v08_27c | review_preamp_memory | 0.00510619 LSB | at most 0.1 | met |
| bootsw | sf_1v08_27c | bootsw_ron | 403.046 ohm | at most 500 | met on the schematic |
| dacdrv, dachold, ctlinv | sf_1v08_27c | dac_driver_settling | 0.000483161 LSB | at most 0.1 | met on the schematic |
| vxgen | sf_1v08_27c | vx_settling | 1.2265 mV | at most 10 | met on the schematic |
| bpre, blatch, cmpgate | sf_1v32_27c | binary_decision | 1.54008 ns | at most 50 | met |
| tcmp | sf_1v32_27c | ternary_energy | 117.371 fJ | at most 150 | met |
| dacarray | sf_1v32_27c | review_dac_weights | 0.0018 LSB | at most 0.05 | met on the schematic |
| sampctl | sf_1v32_27c | review_top_to_switch | 2.8308 ns | at least 2 | met on the schematic |
| sampctl | sf_1v32_27c | review_switch_to_driver | 0.4466 ns | at least 0 | met on the schematic |
| sampctl | sf_1v32_27c | review_driver_to_switch | 0.47223 ns | at least 0 | met on the schematic |
| sampctl | sf_1v32_27c | review_switch_to_top | 0.21195 ns | at least 0 | met on the schematic |
| sampctl | sf_1v32_27c | review_top_leakage | 0.00256905 LSB | at most 0.25 | met on the schematic |
| bpre | sf_1v32_27c | review_preamp_memory | 0.00509218 LSB | at most 0.1 | met |
| bootsw | sf_1v32_27c | bootsw_ron | 254.124 ohm | at most 500 | met on the schematic |
| dacdrv, dachold, ctlinv | sf_1v32_27c | dac_driver_settling | 0.0003564 LSB | at most 0.1 | met on the schematic |
| vxgen | sf_1v32_27c | vx_settling | 1.0108 mV | at most 10 | met on the schematic |
| bpre, blatch, cmpgate | fs_1v08_27c | binary_decision | 2.91984 ns | at most 50 | met |
| tcmp | fs_1v08_27c | ternary_energy | 72.757 fJ | at most 150 | met |
| dacarray | fs_1v08_27c | review_dac_weights | 0.0018 LSB | at most 0.05 | met on the schematic |
| sampctl | fs_1v08_27c | review_top_to_switch | 3.8771 ns | at least 2 | met on the schematic |
| sampctl | fs_1v08_27c | review_switch_to_driver | 0.6679 ns | at least 0 | met on the schematic |
| sampctl | fs_1v08_27c | review_driver_to_switch | 0.53463 ns | at least 0 | met on the schematic |
| sampctl | fs_1v08_27c | review_switch_to_top | 0.28277 ns | at least 0 | met on the schematic |
| sampctl | fs_1v08_27c | review_top_leakage | 0.0070978 LSB | at most 0.25 | met on the schematic |
| bpre | fs_1v08_27c | review_preamp_memory | 0.0051212 LSB | at most 0.1 | met |
| bootsw | fs_1v08_27c | bootsw_ron | 362.082 ohm | at most 500 | met on the schematic |
| dacdrv, dachold, ctlinv | fs_1v08_27c | dac_driver_settling | 0.0005184 LSB | at most 0.1 | met on the schematic |
| vxgen | fs_1v08_27c | vx_settling | 1.1471 mV | at most 10 | met on the schematic |
| bpre, blatch, cmpgate | fs_1v32_27c | binary_decision | 1.62713 ns | at most 50 | met |
| tcmp | fs_1v32_27c | ternary_energy | 115.387 fJ | at most 150 | met |
| dacarray | fs_1v32_27c | review_dac_weights | 0.0018 LSB | at most 0.05 | met on the schematic |
| sampctl | fs_1v32_27c | review_top_to_switch | 2.876 ns | at least 2 | met on the schematic |
| sampctl | fs_1v32_27c | review_switch_to_driver | 0.4813 ns | at least 0 | met on the schematic |
| sampctl | fs_1v32_27c | review_driver_to_switch | 0.43721 ns | at least 0 | met on the schematic |
| sampctl | fs_1v32_27c | review_switch_to_top | 0.22012 ns | at least 0 | met on the schematic |
| sampctl | fs_1v32_27c | review_top_leakage | 0.0032819 LSB | at most 0.25 | met on the schematic |
| bpre | fs_1v32_27c | review_preamp_memory | 0.00510753 LSB | at most 0.1 | met |
| bootsw | fs_1v32_27c | bootsw_ron | 244.532 ohm | at most 500 | met on the schematic |
| dacdrv, dachold, ctlinv | fs_1v32_27c | dac_driver_settling | 0.000323047 LSB | at most 0.1 | met on the schematic |
| vxgen | fs_1v32_27c | vx_settling | 1.0938 mV | at most 10 | met on the schematic |
| bpre, blatch, cmpgate | ss_bcs_1v08_m40c | binary_decision | 3.28895 ns | at most 50 | met |
| tcmp | ss_bcs_1v08_m40c | ternary_energy | 67.8388 fJ | at most 150 | met |
| dacarray | ss_bcs_1v08_m40c | review_dac_weights | 0.0038 LSB | at most 0.05 | met on the schematic |
| sampctl | ss_bcs_1v08_m40c | review_top_to_switch | 3.6746 ns | at least 2 | met on the schematic |
| sampctl | ss_bcs_1v08_m40c | review_switch_to_driver | 0.6023 ns | at least 0 | met on the schematic |
| sampctl | ss_bcs_1v08_m40c | review_driver_to_switch | 0.74745 ns | at least 0 | met on the schematic |
| sampctl | ss_bcs_1v08_m40c | review_switch_to_top | 0.32485 ns | at least 0 | met on the schematic |
| sampctl | ss_bcs_1v08_m40c | review_top_leakage | 0.00265517 LSB | at most 0.25 | met on the schematic |
| bpre | ss_bcs_1v08_m40c | review_preamp_memory | 0.00357902 LSB | at most 0.1 | met |
| bootsw | ss_bcs_1v08_m40c | bootsw_ron | 435.487 ohm | at most 500 | met on the schematic |
| dacdrv, dachold, ctlinv | ss_bcs_1v08_m40c | dac_driver_settling | 0.0003888 LSB | at most 0.1 | met on the schematic |
| vxgen | ss_bcs_1v08_m40c | vx_settling | 1.5533 mV | at most 10 | met on the schematic |
| bpre, blatch, cmpgate | ff_wcs_1v32_85c | binary_decision | 1.43356 ns | at most 50 | met |
| tcmp | ff_wcs_1v32_85c | ternary_energy | 140.098 fJ | at most 150 | met |
| dacarray | ff_wcs_1v32_85c | review_dac_weights | 0.005 LSB | at most 0.05 | met on the schematic |
| sampctl | ff_wcs_1v32_85c | review_top_to_switch | 3.3594 ns | at least 2 | met on the schematic |
| sampctl | ff_wcs_1v32_85c | review_switch_to_driver | 0.4985 ns | at least 0 | met on the schematic |
| sampctl | ff_wcs_1v32_85c | review_driver_to_switch | 0.41061 ns | at least 0 | met on the schematic |
| sampctl | ff_wcs_1v32_85c | review_switch_to_top | 0.1908 ns | at least 0 | met on the schematic |
| sampctl | ff_wcs_1v32_85c | review_top_leakage | 0.0293456 LSB | at most 0.25 | met on the schematic |
| bpre | ff_wcs_1v32_85c | review_preamp_memory | 0.00811416 LSB | at most 0.1 | met |
| bootsw | ff_wcs_1v32_85c | bootsw_ron | 264.32 ohm | at most 500 | met on the schematic |
| dacdrv, dachold, ctlinv | ff_wcs_1v32_85c | dac_driver_settling | 0.0011016 LSB | at most 0.1 | met on the schematic |
| vxgen | ff_wcs_1v32_85c | vx_settling | 4.1347 mV | at most 10 | met on the schematic |
