# Control logic

wake_ctrl (rtl/wake_ctrl.sv) is combinational and runs from the rail, so it keeps working while vreg is down. Yosys maps it to sky130_fd_sc_hd cells at the slow 1.40 V Liberty (flow/synth.tcl), and flow/verilog_to_spice.tcl writes that netlist as SPICE for the transistor runs.

| Port | Direction | Function |
|---|---|---|
| pd | in | power-down pin, active high |
| por_ok | in | POR decision, with hysteresis, released only once the LDO's feedback is near vref |
| ref_ok | in | reference core current established |
| vreg_hi | in | vreg above the detector's level, 0.79 V rising and 0.59 V falling at tt in the model's POR run |
| ldo_en | out | !pd |
| por_en | out | !pd |
| boost | out | !pd & !por_ok & !vreg_hi, pulls the LDO pass gate on to charge creg |
| rst | out | pd \| !por_ok \| !ref_ok, holds rst_n low |

## Logic bench

The logic bench (`signoff sim signoff/junco_wake.toml logic --corner tt`, bench/logic.tcl) runs bench/logic_tb.sv in Icarus twice, once on the RTL and once on the Yosys netlist of the transistor runs with the kit's functional cell models (1 ns a cell). The model junco_wake_model closes the loop. Its parameter file comes from blocks::characterise, which simulates the blocks at the corner, so no figure is typed in. The bench first searches its own trim code (bench/trim.tcl), as the wake bench does, so that the LDO runs at the trimmed vreg.

The model's multiplier is fitted on build/layout/multiplier/multiplier_dc.spice, the extracted cell with the npn copy that carries no junction capacitance (note 'Multiplier: the diodes' vertical npn'). bench/lnet.inc was designed on that view. The views that signoff simulates carry the kit's npn, whose capacitances are counted twice and detune the network, so that the held rail at -10 dBm is 0.003 uA at tt against the 2.5 uA needed. The macro is then not alive at -10 dBm and every field sequence fails on the dead rail rather than on the logic. That shortfall is judged by the sensitivity rows, not here. A higher carrier power on those views was not taken, because no power is known at which their rail settles (the strong bench at 0 dBm does not settle at tt), and a stronger field would run the sequences on the limiter's clamp instead of the field at the sensitivity point. The diode's DC sweep is the same in both views, and only the node capacitance differs (table below).

Every combination of the four inputs is first applied to a lone wake_ctrl and compared with the table above. The sequences around the model then run in this order:

1. The carrier comes on in power-down, and pd falls once ref_ok is high (a wake in the field).
2. A 1 us power-down pulse with creg charged.
3. A long power-down, until vreg_hi falls.
4. A falling vreg with the carrier on and pd low.
5. Loss of the carrier, then its return to a discharged rail with pd low, so that boost is asserted from the start.

At every 50 ns sample, the outputs are compared with the table above once the inputs have held for 20 ns, and rst_n must be low while rst is asserted. After each wake, rst_n must be released within the specification's 20 us of pd falling (2 ms where the carrier must first charge cstore), boost must have come on exactly once (never after the short pulse), and vreg must settle in the window of 1.14 to 1.26 V with rst_n staying high. A failed check adds to logic.failures.

For the falling vreg, the bench forces the model's vreg down a ramp of 10 mV/us to 0.5 V, as under a load that the rail cannot carry. The bottom must lie below vreg_hi's falling level, or boost has no reason to come on. That level is 0.59 V at tt since the detector's stack was widened to 6/2, so the earlier bottom of 0.6 V no longer reached it. Reset must be asserted once by the bottom and boost must be on. After the force is released, boost must bring vreg back.

The reset test drives pd high on the lone instance with every mix of 0, 1 and unknown on por_ok, ref_ok and vreg_hi (27 cases). Every output must be known and in its power-down state. In the sequences, which start in power-down with the model's outputs not yet settled, an unknown ldo_en, por_en, boost, rst or rst_n at any sample counts too. Both counts sum over the two views. A run that fails to compile, stops early or reports a fatal error makes the bench exit non-zero.

### Results

`signoff sim signoff/junco_wake.toml logic --corner tt -j 1` on commit 402880a (2026-12-24) gave these figures from the model. Its parameters were characterised at tt with trim code 6 (vreg 1.1987 V in the trim search) on the schematic of the reference, LDO, POR and wake_ctrl, with the extracted limiter and the multiplier fitted on the view with the npn copy. The RTL and the gate netlist gave the same times.

| Figure | RTL | Gate netlist |
|---|---|---|
| checks | 71,298 | 71,293 |
| failed checks | 0 | 0 |
| unknown outputs | 0 | 0 |
| reference start after the carrier comes on | 221.6 us | 221.6 us |
| reset release after pd falls, wake in the field | 14.31 us | 14.31 us |
| first reset release after the 1 us power-down | 3.80 us | 3.80 us |
| reset release after the long power-down | 13.37 us | 13.36 us |
| reset release after the falling vreg | 219.1 us | 219.1 us |
| reset after the field is lost | 82.5 us | 82.5 us |
| reset release on a power-up with pd low | 308.4 us | 308.4 us |

The wakes now end on the power-good comparator, which is why they take about 14 us against 3.6 us before it. In a probe of the same model and parameter file (a copy of the testbench with a printing module, not kept), vreg peaked at 1.235 V on the wake in the field and at 1.234 V after the long power-down.

The multiplier's fit on the two views, from the same runs (per stage, tt):

| Fit | Kit npn (views of signoff) | npn copy (bench/lnet.inc's view) |
|---|---|---|
| von_v | 0.5203 V | 0.5203 V |
| rd_ohm | 2738 Ohm | 2738 Ohm |
| coupling_f | 0.849 pF | 0.849 pF |
| node_cap_f | 86.1 fF | 55.5 fF |

On the merged design with the multiplier fitted on the kit's npn and trim code 8, the bench failed 20 checks on each view, 40 in all. The carrier at -10 dBm never brought the rail to the reference's start within 2 ms, and every sequence failed on the dead rail (note 'Logic: the field sequences on the multiplier with the kit's npn'). With the fit on the npn copy alone, 3 checks failed on each view. The falling vreg reached 0.6 V with vreg_hi still high, so boost never came on (2 checks). vreg peaked at 1.2627 V after the long power-down, because the untrimmed code 8 put the LDO's goal at 1.2236 V and the held climb carried it 25 mV higher before the power-good comparator released. The wake bench at tt, which trims, gives a vreg peak of 1.255 V on transistors (row wake_peak) and a model release at 1.235 V (`signoff sim signoff/junco_wake.toml wake --corner tt -j 1`, 2026-12-24).

With the patch of the planted fault boost_past_vreg_hi applied to a copy of the tree, the bench fails 8,901 checks on each view (17,802 in all), with two rows of the truth table among them (same command, 2026-12-24).

With the LDO's earlier reset state (100 nA more tail and a 1 uA bleed), which drew about 1.2 uA more than the awake state, the falling vreg and the power-up with pd low failed three checks each on both views. The rail stalled near 1.0 V with vreg at 0.98 V, because the field at -10 dBm spares only about 0.8 uA over the awake draw near the POR's release rail (note 'LDO reset draw against the field at -10 dBm'). The smaller tail and bleed draw 0.29 uA (iq_reset_a at tt), and both sequences pass.

Before the LDO held its amplifier through a power-down, the short power-down failed instead. rst_n was released and then asserted again, boost came on and vreg left its window, because the LDO restarted from the rail. The same order of events was seen on transistors.

CI runs the planted fault on every landing (fault boost_past_vreg_hi of the macro's configuration), where the logic bench catches it.

## OpenROAD flow

flow/orfs.tcl (`make flow`, or the bench flow) takes the RTL through the stock flow of $FLOW_HOME on platform sky130hd, then runs KLayout's DRC, Magic's extraction and a Netgen LVS against the final netlist. The flow's own `make lvs` fails as installed, which is why the LVS goes through Magic and Netgen.

wake_ctrl has no clock. A virtual clock of 20 ns with input and output delays of 4 ns times every pin-to-pin path, with 5 % derate on both sides. Minimum delays are zero, so the hold check sees the cells' own shortest path. Timing uses two corners in one session. The slow one is ss at -40 C and 1.40 V, the rail's lowest. The fast one is ff at -40 C and 1.95 V, the limiter's highest. The stock synthesis maps on the platform's typical Liberty and adds port buffers, so the routed netlist differs from the one in the transistor runs.

The bench reads the finish report and the logs. The worst setup and hold slack must come from a path between two constrained ports, so an empty path set, an unconstrained path or an infinite slack is an error rather than a figure. flow.violations sums the router's last count, the antenna check, the slew, capacitance and fanout violations at the finish, the KLayout DRC count and an LVS mismatch.

| Figure | Value | Limit |
|---|---|---|
| violations (route, antenna, slew, capacitance, fanout, DRC, LVS) | 0 | 0 |
| worst setup slack, slow corner | 9.13 ns | at least 0 |
| worst hold slack, fast corner | 0.33 ns | at least 0 |

These come from `signoff sim signoff/junco_wake.toml flow --corner tt` on 2026-12-24, on the routed layout with OpenRCX parasitics. The run takes about 70 s of CPU.
