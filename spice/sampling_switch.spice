* ============================================================================
* sampling_switch.spice   Bootstrapped bottom-plate sampling switches and VTOP divider
* ============================================================================

.subckt sampling_switch VDD VSS VINP VINN VREFP VREFN VTOP TRACK RESAMPLE XP XN
+ BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6

* ----------------------------------------------------------------------------
* Top-plate switch timing
* ----------------------------------------------------------------------------

* Each delay is an inverter loaded by one unit capacitor. Long-channel
* inverters are avoided because their Miller kick takes the next node 0.4 V
* past the rails at ff_cold, beyond the 1.6 V device limit.

* open two gates after TRACK and RESAMPLE are both low, close 0.6 ns after either rises
Xtop_idle_p1            top_idle_s1        TRACK              VDD              VDD            sg13_lv_pmos w=0.9u   l=0.13u  $ 0.9u in a stack of two, rise matches fall
Xtop_idle_p2            top_idle           RESAMPLE           top_idle_s1      VDD            sg13_lv_pmos w=0.9u   l=0.13u  $ NOR2 stack device
Xtop_idle_n1            top_idle           TRACK              VSS              VSS            sg13_lv_nmos w=0.3u   l=0.13u  $ small NOR2 pull-down
Xtop_idle_n2            top_idle           RESAMPLE           VSS              VSS            sg13_lv_nmos w=0.3u   l=0.13u  $ small NOR2 pull-down
Xtop_delay1_p           top_delay_1        top_idle           VDD              VDD            sg13_lv_pmos w=0.6u   l=0.13u  $ sets the turn-on delay with the load
Xtop_delay1_n           top_delay_1        top_idle           VSS              VSS            sg13_lv_nmos w=0.3u   l=0.13u  $ off edge untimed, top_idle acts alone
Xtop_delay1_load        top_delay_1        VSS                cap_cmim w=5u l=5u                                             $ 38 fF delay load
Xtop_delay2_p           top_idle_late      top_delay_1        VDD              VDD            sg13_lv_pmos w=0.6u   l=0.13u  $ small inverter, squares the slow edge
Xtop_delay2_n           top_idle_late      top_delay_1        VSS              VSS            sg13_lv_nmos w=0.3u   l=0.13u  $ inverter pull-down
Xtop_enable_p1          top_enable_s1      top_idle           VDD              VDD            sg13_lv_pmos w=0.9u   l=0.13u  $ 0.9u in a stack of two, rise matches fall
Xtop_enable_p2          top_enable         top_idle_late      top_enable_s1    VDD            sg13_lv_pmos w=0.9u   l=0.13u  $ NOR2 stack device
Xtop_enable_n1          top_enable         top_idle           VSS              VSS            sg13_lv_nmos w=0.3u   l=0.13u  $ small NOR2 pull-down, turn-off path
Xtop_enable_n2          top_enable         top_idle_late      VSS              VSS            sg13_lv_nmos w=0.3u   l=0.13u  $ small NOR2 pull-down
Xtop_buffer1_p          top_disable        top_enable         VDD              VDD            sg13_lv_pmos w=1.5u   l=0.13u  $ drives 12u of top_buffer2
Xtop_buffer1_n          top_disable        top_enable         VSS              VSS            sg13_lv_nmos w=0.75u  l=0.13u  $ half the PMOS, equal edges
Xtop_buffer2_p          top_gate           top_disable        VDD              VDD            sg13_lv_pmos w=8u     l=0.13u ng=2  $ drives 48u of stacked top switches
Xtop_buffer2_n          top_gate           top_disable        VSS              VSS            sg13_lv_nmos w=4u     l=0.13u  $ half the PMOS, equal edges

* ----------------------------------------------------------------------------
* Bottom-plate switch timing
* ----------------------------------------------------------------------------

* bottom_on follows TRACK, so the bottom switches close about 0.3 ns after the
* top switches and open 0.3 to 0.4 ns after them
Xtrack_invert_p         track_b            TRACK              VDD              VDD            sg13_lv_pmos w=0.6u   l=0.13u  $ small inverter, light load on TRACK
Xtrack_invert_n         track_b            TRACK              VSS              VSS            sg13_lv_nmos w=0.3u   l=0.13u  $ inverter pull-down
Xbottom_delay1_p        bottom_delay_1     track_b            VDD              VDD            sg13_lv_pmos w=0.3u   l=0.13u  $ weak, sets the turn-on delay
Xbottom_delay1_n        bottom_delay_1     track_b            VSS              VSS            sg13_lv_nmos w=0.3u   l=0.13u  $ sets the shorter turn-off delay
Xbottom_delay1_load     bottom_delay_1     VSS                cap_cmim w=5u l=5u                                             $ 38 fF delay load
Xbottom_delay2_p        track_b_late       bottom_delay_1     VDD              VDD            sg13_lv_pmos w=0.6u   l=0.13u  $ small inverter, squares the slow edge
Xbottom_delay2_n        track_b_late       bottom_delay_1     VSS              VSS            sg13_lv_nmos w=0.3u   l=0.13u  $ inverter pull-down
Xbottom_buffer_p        bottom_on          track_b_late       VDD              VDD            sg13_lv_pmos w=1u     l=0.13u  $ drives 6.65u of gate on bottom_on
Xbottom_buffer_n        bottom_on          track_b_late       VSS              VSS            sg13_lv_nmos w=0.5u   l=0.13u  $ half the PMOS, equal edges

* The boot capacitors' bottom plates are released about 0.5 ns after the
* gates start to rise, so the charge drawn by the gates cannot pull them
* below VSS. They are grounded again at once when bottom_on falls.
Xrelease_delay1_p       release_delay_1    bottom_on          VDD              VDD            sg13_lv_pmos w=0.3u   l=0.13u  $ off edge untimed, the NAND acts on bottom_on
Xrelease_delay1_n       release_delay_1    bottom_on          VSS              VSS            sg13_lv_nmos w=0.15u  l=0.13u  $ minimum width, sets the release delay
Xrelease_delay1_load    release_delay_1    VSS                cap_cmim w=5u l=5u                                             $ 38 fF delay load
Xrelease_delay2_p       bottom_on_late     release_delay_1    VDD              VDD            sg13_lv_pmos w=0.6u   l=0.13u  $ small inverter, squares the slow edge
Xrelease_delay2_n       bottom_on_late     release_delay_1    VSS              VSS            sg13_lv_nmos w=0.3u   l=0.13u  $ inverter pull-down
Xrelease_nand_p1        boot_reset_gate    bottom_on          VDD              VDD            sg13_lv_pmos w=0.6u   l=0.13u  $ drives 8u of boot_reset, 0.23 ns at tt
Xrelease_nand_p2        boot_reset_gate    bottom_on_late     VDD              VDD            sg13_lv_pmos w=0.6u   l=0.13u  $ NAND2 pull-up
Xrelease_nand_n1        boot_reset_gate    bottom_on          release_nand_s1  VSS            sg13_lv_nmos w=0.6u   l=0.13u  $ 0.6u in a stack of two
Xrelease_nand_n2        release_nand_s1    bottom_on_late     VSS              VSS            sg13_lv_nmos w=0.6u   l=0.13u  $ NAND2 stack device

* ----------------------------------------------------------------------------
* Bootstrap, p side
* ----------------------------------------------------------------------------

* While bottom_on is high the gate sits at the top plate, VIN + VDD. When it
* falls, gate_drop ties the gate to the bottom plate and boot_reset takes both
* to VSS, so no device ever holds the boosted level against VSS. The NMOS
* with their bulk on the bottom plate sit in an isolated p-well (nBuLay), and
* the nwell of the two PMOS is the top plate. The isolated well's NWell ring and
* nBuLay are on VDD. Its two junction diodes are left out here, as the layout's
* extraction has no device for them.

Xboot_cap_p             boot_top_p         boot_bottom_p      cap_cmim w=18u l=18u                                           $ 0.5 pF, 10x the gate load
Xboot_reset_p           boot_bottom_p      boot_reset_gate    VSS              VSS            sg13_lv_nmos w=4u     l=0.13u  $ overrides boot_input
Xboot_charge_p          boot_top_p         gate_p             VDD              boot_top_p     sg13_lv_pmos w=1u     l=0.13u  $ recharges within 5 ns at tt
Xboot_pass_p            gate_p             pass_gate_p        boot_top_p       boot_top_p     sg13_lv_pmos w=1.5u   l=0.13u  $ 0.5 ns gate ramp
Xboot_input_p           boot_bottom_p      gate_p             VINP             boot_bottom_p  sg13_lv_nmos w=1u     l=0.13u  $ bottom plate to VIN in 0.4 ns at tt
Xpass_hold_p            pass_gate_p        gate_p             boot_bottom_p    boot_bottom_p  sg13_lv_nmos w=0.3u   l=0.13u  $ weaker than pass_release
Xpass_start_p           pass_gate_p        bottom_on          boot_bottom_p    VSS            sg13_lv_nmos w=0.5u   l=0.13u  $ pulls pass_gate down in 0.1 ns at tt
Xpass_release_p         pass_gate_p        bottom_on          VDD              VDD            sg13_lv_pmos w=2u     l=0.13u  $ overrides pass_hold at turn-off
Xgate_drop_p            gate_p             pass_gate_p        boot_bottom_p    boot_bottom_p  sg13_lv_nmos w=2u     l=0.13u  $ gate falls in 0.15 ns at tt

* ----------------------------------------------------------------------------
* Sampling switches, p side
* ----------------------------------------------------------------------------

* Their gate-to-bulk voltage reaches VIN + VDD, beyond 1.6 V only while the
* channel is formed, which then holds the oxide at VDD (a waiver in switch_soa).
* 0.1u per unit capacitor, under 1 ns with the 50 ohm source

Xswitch_p5              BPP5               gate_p             VINP             VSS            sg13_lv_nmos w=3.2u   l=0.13u  $ 32 units at 0.1u
Xswitch_p4              BPP4               gate_p             VINP             VSS            sg13_lv_nmos w=1.6u   l=0.13u  $ 16 units
Xswitch_p3              BPP3               gate_p             VINP             VSS            sg13_lv_nmos w=0.8u   l=0.13u  $ 8 units
Xswitch_p2              BPP2               gate_p             VINP             VSS            sg13_lv_nmos w=0.4u   l=0.13u  $ 4 units
Xswitch_p1              BPP1               gate_p             VINP             VSS            sg13_lv_nmos w=0.2u   l=0.13u  $ 2 units
Xswitch_p0              BPP0               gate_p             VINP             VSS            sg13_lv_nmos w=0.15u  l=0.13u  $ 1 unit, kit minimum width
Xswitch_p6              BPP6               gate_p             VINP             VSS            sg13_lv_nmos w=0.15u  l=0.13u  $ spare unit, kit minimum width

Xtop_p1                 XP                 top_gate           top_mid_p        VSS            sg13_lv_nmos w=4u     l=0.13u  $ stack of two, 360 ohm at tt, small for the charge lost off X
Xtop_p2                 top_mid_p          top_gate           VTOP             VSS            sg13_lv_nmos w=20u    l=0.13u ng=5  $ VTOP half, wide for RESAMPLE at ss_cold

* ----------------------------------------------------------------------------
* Bootstrap, n side
* ----------------------------------------------------------------------------

* While bottom_on is high the gate sits at the top plate, VIN + VDD. When it
* falls, gate_drop ties the gate to the bottom plate and boot_reset takes both
* to VSS, so no device ever holds the boosted level against VSS. The NMOS
* with their bulk on the bottom plate sit in an isolated p-well (nBuLay), and
* the nwell of the two PMOS is the top plate. The isolated well's NWell ring and
* nBuLay are on VDD. Its two junction diodes are left out here, as the layout's
* extraction has no device for them.

Xboot_cap_n             boot_top_n         boot_bottom_n      cap_cmim w=18u l=18u                                           $ 0.5 pF, 10x the gate load
Xboot_reset_n           boot_bottom_n      boot_reset_gate    VSS              VSS            sg13_lv_nmos w=4u     l=0.13u  $ overrides boot_input
Xboot_charge_n          boot_top_n         gate_n             VDD              boot_top_n     sg13_lv_pmos w=1u     l=0.13u  $ recharges within 5 ns at tt
Xboot_pass_n            gate_n             pass_gate_n        boot_top_n       boot_top_n     sg13_lv_pmos w=1.5u   l=0.13u  $ 0.5 ns gate ramp
Xboot_input_n           boot_bottom_n      gate_n             VINN             boot_bottom_n  sg13_lv_nmos w=1u     l=0.13u  $ bottom plate to VIN in 0.4 ns at tt
Xpass_hold_n            pass_gate_n        gate_n             boot_bottom_n    boot_bottom_n  sg13_lv_nmos w=0.3u   l=0.13u  $ weaker than pass_release
Xpass_start_n           pass_gate_n        bottom_on          boot_bottom_n    VSS            sg13_lv_nmos w=0.5u   l=0.13u  $ pulls pass_gate down in 0.1 ns at tt
Xpass_release_n         pass_gate_n        bottom_on          VDD              VDD            sg13_lv_pmos w=2u     l=0.13u  $ overrides pass_hold at turn-off
Xgate_drop_n            gate_n             pass_gate_n        boot_bottom_n    boot_bottom_n  sg13_lv_nmos w=2u     l=0.13u  $ gate falls in 0.15 ns at tt

* ----------------------------------------------------------------------------
* Sampling switches, n side
* ----------------------------------------------------------------------------

* Their gate-to-bulk voltage reaches VIN + VDD, beyond 1.6 V only while the
* channel is formed, which then holds the oxide at VDD (a waiver in switch_soa).
* 0.1u per unit capacitor, under 1 ns with the 50 ohm source

Xswitch_n5              BPN5               gate_n             VINN             VSS            sg13_lv_nmos w=3.2u   l=0.13u  $ 32 units at 0.1u
Xswitch_n4              BPN4               gate_n             VINN             VSS            sg13_lv_nmos w=1.6u   l=0.13u  $ 16 units
Xswitch_n3              BPN3               gate_n             VINN             VSS            sg13_lv_nmos w=0.8u   l=0.13u  $ 8 units
Xswitch_n2              BPN2               gate_n             VINN             VSS            sg13_lv_nmos w=0.4u   l=0.13u  $ 4 units
Xswitch_n1              BPN1               gate_n             VINN             VSS            sg13_lv_nmos w=0.2u   l=0.13u  $ 2 units
Xswitch_n0              BPN0               gate_n             VINN             VSS            sg13_lv_nmos w=0.15u  l=0.13u  $ 1 unit, kit minimum width
Xswitch_n6              BPN6               gate_n             VINN             VSS            sg13_lv_nmos w=0.15u  l=0.13u  $ spare unit, kit minimum width

Xtop_n1                 XN                 top_gate           top_mid_n        VSS            sg13_lv_nmos w=4u     l=0.13u  $ stack of two, 360 ohm at tt, small for the charge lost off X
Xtop_n2                 top_mid_n          top_gate           VTOP             VSS            sg13_lv_nmos w=20u    l=0.13u ng=5  $ VTOP half, wide for RESAMPLE at ss_cold

* ----------------------------------------------------------------------------
* VTOP divider
* ----------------------------------------------------------------------------

* VTOP = VREFN + (VREFP - VREFN) / 8 from eight equal rppd units. Their
* 5 uA drops 0.25 mV in each 50 ohm reference source, so the span moves by
* 0.06%. The decoupling takes each top-plate kick, and the divider restores
* VTOP with a 60 ns time constant.

Xdivider_1              VREFP              divider_1          VSS              rppd w=0.5u l=38u  $ 20 kohm unit, 5 uA through eight
Xdivider_2              divider_1          divider_2          VSS              rppd w=0.5u l=38u  $ divider unit
Xdivider_3              divider_2          divider_3          VSS              rppd w=0.5u l=38u  $ divider unit
Xdivider_4              divider_3          divider_4          VSS              rppd w=0.5u l=38u  $ divider unit
Xdivider_5              divider_4          divider_5          VSS              rppd w=0.5u l=38u  $ divider unit
Xdivider_6              divider_5          divider_6          VSS              rppd w=0.5u l=38u  $ divider unit
Xdivider_7              divider_6          VTOP               VSS              rppd w=0.5u l=38u  $ divider unit
Xdivider_8              VTOP               VREFN              VSS              rppd w=0.5u l=38u  $ divider unit, VTOP to VREFN

* decoupling, 3.9 pF
Xdecap_1                VTOP               VSS                cap_cmim w=36u l=36u  $ 1.95 pF, VTOP kicks of about 50 mV at tt
Xdecap_2                VTOP               VSS                cap_cmim w=36u l=36u  $ second half of the 3.9 pF

.ends sampling_switch
