# Real-number model

The model of junco-wake is SystemVerilog with real-valued nets, run in Icarus Verilog. It has two parts that share one set of equations:

- `class_c` (model/multiplier.sv) holds the class-C conduction equations of the Dickson multiplier from the paper on power extraction circuits, section 2. Every diode sits at the bias -Vout/2N and is driven with the node amplitude Vd. The forward branch is the piecewise-linear fit (Von, Rd) of the corner's swept diode, and the reverse branch is the swept reverse current of the same device, whose power is added to the input power because the carrier does work on it. `field_drive` puts the chain behind the held L-network of bench/lnet.inc and solves for the node amplitude at which the network's pin voltage equals the one that the diodes' conductance draws.
- `junco_wake_model` (model/junco_wake.sv) integrates the rail and vreg in steps of 2 ns and holds the reference, LDO, POR and limiter as the equations below. wake_ctrl (rtl/wake_ctrl.sv) is not inside it. A bench places the two side by side.

Every parameter comes from a key and value file that `blocks::characterise DIR ?CODE?` (model/blocks.tcl) writes from block simulations at the corner of `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, with the trim code of the caller (8 if none). A missing file, a missing key or a line that is not a key and a number stops the model with `$fatal`.

## Ports

| Port | Direction | Function |
|---|---|---|
| field | in | carrier present at the available power of `+prf_dbm` (default -10 dBm) |
| pd | in | power-down pin |
| ldo_en, por_en, boost, rst | in | from wake_ctrl |
| ref_ok | out | reference core current established, to wake_ctrl |
| por_ok | out | POR decision with hysteresis, released only once the power-good comparator also reports, to wake_ctrl |
| vreg_hi | out | vreg above the vreg_hi level, to wake_ctrl |
| rst_n | out | macro pin, low while rst is high or vreg is below half its regulated level |
| vrect, vreg | real variables | rail and regulated supply in V, read hierarchically |

| Plusarg | Meaning |
|---|---|
| `+params=PATH` | parameter file, required |
| `+prf_dbm=P` | available source power of the field in dBm |
| `+rail_v=V` | while field is high, the rail is held at V in place of the carrier, as the forced-rail benches do |

## Equations

- Rail: cstore dvrect/dt = I_field(vrect) - I_q - I_clamp - I_ldo. I_field is tabulated once at time 0 from the class-C solution through the network every 20 mV of rail. I_q is the power-down or awake draw, plus the reset draw while the LDO is enabled with rst high, scaled with the rail below the reference's start. I_clamp = G (vrect - Vclamp) above Vclamp.
- Reference: ref_ok rises once the rail has stayed above the core's start level for the delay, and falls below the rail at which it was seen to drop.
- LDO: while boost is high, creg dvreg/dt = I_boost - I_load. Otherwise vreg approaches min(V, vrect - Vdropout), and falls with the load alone above it, since the pass device only sources. V is the settled level. While rst is high vreg approaches it along the approach seen with the raised tail and the bleed, and once rst falls along the one on the normal tail. Each approach has a fast part, while the amplifier's output follows vreg through the Miller capacitor, and a slow part, while the amplifier slews the rest. Both parts are set up again from the present gap when rst changes. After an enable without boost the LDO sources nothing for its restart time, which is short because its first stage is held at its operating point through power-down. It sources nothing before the reference core runs.
- POR: the tap of the divider, counted in vreg, follows d(tap)/dt = g dvreg/dt + (vreg - tap)/tau, because the capacitors across the divider pass a fast change with more gain than its resistors. por_ok sets at the release level and clears at the assert level or on a rail below the comparator's own limit, each after its delay, and not before the POR's start time after por_en.
- Power-good: the LDO's feedback tap, counted in vreg, leads vreg in the same way as the POR's tap, and the LDO's enable pulls vref down by a dip that decays exponentially to a level that stays lower while rst is high. From por_en on, the comparator's charge q follows dq/dt = fb + dip/ratio - Vgood, held between 0 and Q, and por_ok can set only while q = Q. A power-down clears q. Once por_ok is set it no longer depends on q.
- vreg_hi compares vreg itself with hysteresis and a delay. The delay is the one at the end of boost, where it decides how far boost charges vreg.

| Key | Block run | Meaning |
|---|---|---|
| von_v, rd_ohm, reverse_* | diode sweep | forward fit over 3 to 15 times 4 uA, and the reverse table |
| coupling_f, node_cap_f, bottom_cap_f | AC of one stage | coupling device plus the netlist's pump-to-pin capacitors, node load, pin load per stage |
| source_ohm, cshunt_f, lseries_h, rcoil_ohm | bench/lnet.inc | held network |
| cstore_f, creg_f | AC of the top level's storage | at the rail and at 1.2 V |
| ref_delay_s, ref_start_v, ref_drop_v, iq_pd_a | bias | rail ramps in power-down |
| boost_a, boost_vreg_v, boost_slope_v_s, vreg_target_v, ldo_restart_s, ldo_dropout_v, iq_awake_a, por_rail_v | ldo | enable with boost until vreg_hi, 1 us power-down, falling rail |
| ldo_held_fraction, ldo_held_fast_tau_s, ldo_held_tau_s, ldo_held_slew_v_s, ldo_held_peak_v, iq_reset_a | ldo | rst held high for 30 us after the enable |
| ref_dip_v, ref_dip_tau_s, ref_hold_v | ldo | vref 0.5 and 5 us after the enable against its level late in the hold, and that level against the settled one |
| fb_ratio, fb_gain, fb_tau_s | ldo | fb against vreg once settled, and fb's lead 1 and 6 us after boost |
| ldo_fast_fraction, ldo_fast_tau_s, ldo_slow_tau_s | ldo | approach after rst falls |
| por_tap_gain, por_tap_tau_s, por_release_v, por_assert_v, por_delay_s, por_enable_s, vreg_hi_rise_v, vreg_hi_fall_v | por | AC of the tap, vreg triangle at 13 mV/us, fast rise, 1 us power-down |
| por_good_v, por_good_vs | por | two 1 us power-downs with rst high and vreg held at its settled level and 20 mV above |
| vreg_hi_delay_s | ldo and por | vreg at the end of boost less the vreg_hi level, over the slope there |
| clamp_v, clamp_s | clamp | rail fed with 10 and 100 uA in power-down |

The diode sweep and the stage's AC run read the multiplier in the netlist that signoff simulates. The logic bench names another view instead (blocks::multiplier_view), the extracted cell with the npn copy on which bench/lnet.inc was designed, because the kit's npn in signoff's views leaves the macro dead at -10 dBm (doc/logic.md).

The block runs take about 85 s at one corner. In the LDO run rst is held high for 30 us after the enable, so that the held approach is seen whatever the POR decides. The approach to the settled vreg is read from vreg 0.6, 6 and 12 us after boost. On this design vreg has passed its settled level by the 12 us reading at every corner, because the raised tail slews the amplifier. The model then climbs at the rate seen from 0.6 to 6 us (the slew) toward the 12 us reading (the peak), after the jump that is left at 0.6 us (blocks::held_fit, note 'Model: the held climb on the merged design'). fb's lead falls by half within about a microsecond of the end of boost and then decays over several microseconds, and the power-good comparator decides in that slow part, so the lead is fitted from its value 1 and 6 us after boost. The approach after rst falls is read from vreg 0.5, 10 and 20 us after the fall. In each, the slow part comes from the last two readings and the fast part from the rest. The reset draw is the rail current over the last 5 us of the hold, less the awake draw and the load.

After boost with rst high, vreg peaks about 1.3 us later (1.125 V at tt, 1.199 V at ss_cold, 1.030 V at ff_hot) and then rings down to 1.017, 1.077 and 0.963 V, 4.5 to 7 us after boost, before it rises again over some 20 us. These figures are from probed copies of the LDO run of the wake bench at each corner (2026-12-24, schematic LDO and POR), made before the LDO's feed-forward capacitor went from 1 pF to 0.74 pF and its reset state from 100 nA and 1 uA to 40 nA and 0.2 uA, and not made again since. The model then stopped at the peak and left out the ring, because the POR released within a microsecond of the end of boost. Since the power-good comparator holds reset until vreg is near its settled level, the model follows the whole held approach instead.

## Agreement with the extracted multiplier

Both sides of the row model_agreement are driven the same way: a sine at the multiplier's pin from a 1 Ohm source, with the rail held at 1.5 V through 10 Ohm. The class-C equations take the pin amplitude as their input, so this drive leaves nothing outside them. Through the L-network, the comparison would also carry the network's detuning with the pin impedance, which the equations do not describe. The transistor side walks the pin amplitude up from 0.5 V in steps of 50 mV until the rail takes 10 uA, which it bisects, or until the current has fallen below half its peak. The solver walks the node amplitude in the same way.

Each transistor run holds the rail for 600 ns from the even split of the rail and averages the last 100 cycles. At tt and 0.80 V a run of 1.2 us gives 4.825 uA against 4.833 uA, so 600 ns is settled there.

Neither side reaches 1.5 V into 150 kOhm at any corner. The reversed diodes' drain junctions conduct before the forward current reaches 10 uA, and the current into the held rail peaks and then falls. The bench then prints no error_db and the row fails. It prints the peak of each side instead:

| Corner | Model peak (uA) | at pin amplitude (V) | Extracted peak (uA) | at pin amplitude (V) | Pin power there (dBm) |
|---|---|---|---|---|---|
| tt | 4.06 | 0.78 | 4.83 | 0.80 | -5.45 |
| ss_cold | 4.44 | 0.82 | 4.57 | 0.85 | -4.37 |
| ff_hot | 0.62 | 0.71 | 2.28 | 0.70 | -8.85 |

The bench also compares the drive that the timing model uses: the multiplier alone behind the held network at -10 dBm available, with the rail held at 1.40 V, on the model and on the extracted transistors (lnet::check).

| Corner | Model (uA) | Extracted (uA) | Difference |
|---|---|---|---|
| tt | 2.62 | 2.57 | 2.0 % |
| ss_cold | 2.23 | 2.13 | 4.7 % |
| ff_hot | 1.92 | 2.17 | 11.2 % |

The row model_held allows 20 %. At ff_hot the diode fit at 10 uA puts the model's peak at 1.5 V far below the transistors', while the fit at 4 uA that the timing model uses stays within 12 % at 1.40 V.

Figures from `signoff sim signoff/junco_wake.toml model --corner CORNER` on 2026-12-24, model against the extracted multiplier.

## Wake-up and reset timing

The wake bench (bench/wake.tcl) runs the model with wake_ctrl beside its transistor runs at each corner, on the same rail and trim code. Each case starts as the transistor case does: 150 us in power-down, a wake, a 1 us power-down 100 us later with creg charged, and the supply cut 100 us after that, so that cstore alone carries the macro and its load. The POR's release level is read as vreg when rst_n is released during the wake, and its assert level as vreg when rst_n falls through 0.3 V after the supply is cut, as the startup bench reads it (field_reset_vreg_v).

| Corner | Wake, model (us) | Wake, transistors (us) | Release, model (V) | Release, transistors (V) | Assert, model (V) | Assert, transistors (V) |
|---|---|---|---|---|---|---|
| tt | 14.30 | 14.66 | 1.235 | 1.232 | 1.044 | 1.054 |
| ss_cold | 14.33 | 16.81 | 1.249 | 1.270 | 1.049 | 1.065 |
| ff_hot | 12.94 | 12.94 | 1.203 | 1.215 | 1.004 | 1.010 |

Figures from `signoff sim signoff/junco_wake.toml wake --corner CORNER` on commit 94fdaf4 (2026-12-24), model against the schematic of the reference, LDO, POR and wake_ctrl with the extracted multiplier and limiter. The wake differs by 2.4, 14.7 and 0.1 %, the release level by 3.3, 21.1 and 11.8 mV and the assert level by 10.3, 16.0 and 5.7 mV at tt, ss_cold and ff_hot. The wake now ends on the power-good comparator, which waits for vreg near its settled level, so it takes much longer than the 2.5 to 4.3 us of the design before the comparator.

The rows model_wake, model_release and model_assert hold the model to these figures. The wake may differ by 20 % of the transistors' time. The two levels may differ by 30 mV, a third of the POR's hysteresis.

After the 1 us power-down both release rst_n once, 2.41, 2.69 and 2.05 us after pd falls on transistors at tt, ss_cold and ff_hot, and 3.80, 4.40 and 2.98 us in the model (same runs). The model's restart after a power-down is a dead time followed by the held climb at its slew, while the transistors' LDO restarts near its operating point and recovers faster. That figure is printed (pulse_release_us, model_pulse_release_us) but has no row.

## Planted fault

The fault boost_quarter draws the LDO's boost pull-down MBS at a quarter of its width. With the power-good comparator of this design the transistors' wake then takes 26.0 us at tt, 32.4 us at ss_cold and 20.2 us at ff_hot, against 14.7, 16.8 and 12.9 us without the fault. At ff_hot the bench prints 20.197 us and the row wake fails. At tt and ss_cold the model's LDO run refuses the weak boost ("vref does not recover after the enable" and "boost ran past 220 us"), so the bench stops without figures and the row has no value there, which fails it too. The two transistor times are read from the bench's own wake waveforms. These are from `signoff sim signoff/junco_wake.toml wake --corner CORNER` on a patched copy of commit 6d292eb (2026-12-24). Before the comparator the fault stood as a listed miss, with wakes of 14.4, 18.3 and 11.3 us.

## Limits of the model

- The forward fit is linear above Von, so the model misses the exponential knee below its window. At ff_hot the fit for 10 uA puts the model's peak at 1.5 V at 0.62 uA against the transistors' 2.28 uA, which is far below the fit's window.
- The POR tap has one time constant, fitted to the lead's half-life after a 5 us rise. The divider settles with a fast and a slow part.
- Each of the LDO's approaches is two exponentials through three points, and its restart after a power-down is a dead time.
- With rst high the climb after boost is a jump, a slew and an exponential toward the 12 us reading, so the model holds vreg at that peak for as long as rst stays high, while the transistors' vreg settles back from it. The bleed is not a current of its own on vreg but sits inside the boost current, the held approach and the reset draw.
- At the wake's crossing the transistors' tap leads vreg by 87 mV (tt) and 90 mV (ff_hot), against about 60 mV in the model, so the model's POR decides somewhat later. The tap's capacitive gain at 100 MHz is 1.13 against the fitted 1.06.
- The clamp is a line through two feeds.
