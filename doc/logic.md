# Control logic

wake_ctrl (rtl/wake_ctrl.sv) is combinational and runs from the rail, so it keeps working while vreg is down. Yosys maps it to sky130_fd_sc_hd cells at the slow 1.40 V Liberty (flow/synth.tcl), and flow/verilog_to_spice.tcl writes that netlist as SPICE for the transistor runs.

| Port | Direction | Function |
|---|---|---|
| pd | in | power-down pin, active high |
| por_ok | in | POR decision, with hysteresis, released only once the LDO's feedback is near vref |
| ref_ok | in | reference core current established |
| vreg_hi | in | vreg above about 1.0 V |
| ldo_en | out | !pd |
| por_en | out | !pd |
| boost | out | !pd & !por_ok & !vreg_hi, pulls the LDO pass gate on to charge creg |
| rst | out | pd \| !por_ok \| !ref_ok, holds rst_n low |

## Logic bench

The logic bench (`signoff sim signoff/junco_wake.toml logic --corner tt`, bench/logic.tcl) runs bench/logic_tb.sv in Icarus twice, once on the RTL and once on the Yosys netlist of the transistor runs with the kit's functional cell models (1 ns a cell). The model junco_wake_model closes the loop. Its parameter file comes from blocks::characterise, which simulates the blocks at the corner, so no figure is typed in.

Every combination of the four inputs is first applied to a lone wake_ctrl and compared with the table above. The sequences around the model then run in this order:

1. The carrier comes on in power-down, and pd falls once ref_ok is high (a wake in the field).
2. A 1 us power-down pulse with creg charged.
3. A long power-down, until vreg_hi falls.
4. A falling vreg with the carrier on and pd low.
5. Loss of the carrier, then its return to a discharged rail with pd low, so that boost is asserted from the start.

At every 50 ns sample, the outputs are compared with the table above once the inputs have held for 20 ns, and rst_n must be low while rst is asserted. After each wake, rst_n must be released within the specification's 20 us of pd falling (2 ms where the carrier must first charge cstore), boost must have come on exactly once (never after the short pulse), and vreg must settle in the window of 1.14 to 1.26 V with rst_n staying high. A failed check adds to logic.failures.

For the falling vreg, the bench forces the model's vreg down a ramp of 10 mV/us to 0.6 V, as under a load that the rail cannot carry. Reset must be asserted once by the bottom and boost must be on. After the force is released, boost must bring vreg back.

The reset test drives pd high on the lone instance with every mix of 0, 1 and unknown on por_ok, ref_ok and vreg_hi (27 cases). Every output must be known and in its power-down state. In the sequences, which start in power-down with the model's outputs not yet settled, an unknown ldo_en, por_en, boost, rst or rst_n at any sample counts too. Both counts sum over the two views. A run that fails to compile, stops early or reports a fatal error makes the bench exit non-zero.

### Results

The logic bench in the clean-clone CI of commit b5dfcc7 (2026-12-24) gave these figures from the model, with its parameters characterised at tt on the LDO as it now stands: its amplifier held through a power-down, 40 nA more tail and a 0.2 uA bleed on vreg while rst is high, and the 0.74 pF feed-forward capacitor (note 'LDO: vreg sags after the wake's release'). The RTL and the gate netlist gave the same times.

| Figure | RTL | Gate netlist |
|---|---|---|
| checks | 72,883 | 72,882 |
| failed checks | 0 | 0 |
| unknown outputs | 0 | 0 |
| reference start after the carrier comes on | 209.8 us | 209.8 us |
| reset release after pd falls, wake in the field | 3.56 us | 3.56 us |
| first reset release after the 1 us power-down | 1.45 us | 1.45 us |
| reset release after the long power-down | 3.21 us | 3.21 us |
| reset release after the falling vreg | 278.5 us | 278.5 us |
| reset after the field is lost | 55.2 us | 55.2 us |
| reset release on a power-up with pd low | 349.7 us | 349.7 us |

On the merged design (the bias cut, the power-good comparator and the multiplier with its npns) the bench fails 19 checks on each view, 38 in all, with no unknown output. The carrier at -10 dBm takes 1206 us to bring the rail to the reference's start in power-down, against 209.8 us above, and the first wake in the field leaves vreg at 0.706 V with rst_n low. Every later sequence then starts from a collapsed rail and fails in turn. The same count comes with the power-good comparator and the model's held climb of this branch (reference start at 1306.5 us). Both are from `signoff sim signoff/junco_wake.toml logic --corner tt` on 2026-12-24, the first on a copy of the merged design and the second on commit cedd1c3. Why the model's field falls short on the merged design was not traced here.

With the LDO's earlier reset state (100 nA more tail and a 1 uA bleed), which drew about 1.2 uA more than the awake state, the falling vreg and the power-up with pd low failed three checks each on both views. The rail stalled near 1.0 V with vreg at 0.98 V, because the field at -10 dBm spares only about 0.8 uA over the awake draw near the POR's release rail (note 'LDO reset draw against the field at -10 dBm'). The smaller tail and bleed draw 0.29 uA (iq_reset_a at tt), and both sequences pass.

Before the LDO held its amplifier through a power-down, the short power-down failed instead. rst_n was released and then asserted again, boost came on and vreg left its window, because the LDO restarted from the rail. The same order of events was seen on transistors.

With the LDO before that change, the planted fault boost_past_vreg_hi raised the count to 728 on each view, with two rows of the truth table among them. CI runs it on every landing (fault boost_past_vreg_hi of the macro's configuration), where the logic bench catches it.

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
