# Top-plate switch at the slow corner

The top-plate switches connect each half's top plate to vx (0.5 V). In the first cut their gates were driven to vdd by a plain inverter. At the slow corner (1.08 V, -40 C) this leaves about 0.58 V of gate drive on an NMOS whose source sits at 0.5 V, which is close to its threshold. The top plates did not settle within the sampling cycle, and the sampled charge followed the top-plate voltage.

| testbench, slow corner | plain gate | boosted gate |
|---|---|---|
| bootsw_thd, thd_dbc | -32.6 | -101.6 |
| vxgen_settle, vx_sample_error_mv | 6.09 | 1.37 |

The fix is a small boost network inside sampctl, of the same form as bootsw, which lifts the common gate of the four switches to vx + vdd. Because vx is constant, the gate-source voltage stays at vdd and no device sees more than vdd. The falling edge of the boosted gate is what the sampctl_edges testbench now measures as the top-plate switch turning off.

Note that the vxgen switches that pass vx use plain gates. They converge more slowly at the slow corner but still meet the 10 mV limit in ten cycles (vx_error_mv 2.23, vxgen_settle, slow).
