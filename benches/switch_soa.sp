switch_soa: device voltage limits of the sampling switch at full-scale input
* ============================================================================
* switch_soa.sp   Kit voltage-limit check of the sampling switch
* ============================================================================

.include spice/sampling_switch.spice
.include spice/cdac.spice
.options num_threads=1 method=gear reltol=1e-4 rshunt=1e12 trtol=1

* The kit's lv models print a line for every evaluation of a device beyond
* 1.6 V on VGS, VGD, VGB, VDS, VDB or VSB when SWSOA is 1. This line comes
* after the model library, and the last definition wins.
.param SWSOA=1

* The models also print for the Newton iterates of time steps that are later
* rejected. With the default trtol of 7 these strayed to 1.8 V on nodes whose
* converged waveform stays under 1.5 V, so trtol=1 keeps the steps short. The
* 1 Tohm shunt on every node lets the operating point converge at ss_cold.

* ----------------------------------------------------------------------------
* Supply, references and input
* ----------------------------------------------------------------------------

Vsupply        VDD         0       {vdd}
Vrefp_source   refp_source 0       1.0
Vrefn_source   refn_source 0       0.2
Rrefp          refp_source VREFP   50
Rrefn          refn_source VREFN   50

* +0.8 V differential for two conversions, then -0.8 V for two
Vinp_source    inp_source  0       pwl(0 1.0  340n 1.0  341n 0.2)
Vinn_source    inn_source  0       pwl(0 0.2  340n 0.2  341n 1.0)
Rinp           inp_source  VINP    50
Rinn           inn_source  VINN    50

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------

* Each 175 ns cycle holds SAMPLE (50 ns), the MSB trial and the final coarse
* code (111111 or 000000, 25 ns each), RESAMPLE (50 ns) and the first fine
* trial (25 ns). The run starts in RESAMPLE, which defines X and lets the
* boot capacitors charge, and the first fine trial follows until 10 ns.
.param edge=100p
.param period=175n
Vtrack    track_source    0  pulse(0 {vdd} 10n {edge} {edge} 50n {period})
Vresample resample_source 0  pwl(0 {vdd}  2n {vdd}  {2n+edge} 0  110n 0  {110n+edge} {vdd}  160n {vdd}  {160n+edge} 0
+                                 285n 0  {285n+edge} {vdd}  335n {vdd}  {335n+edge} 0  460n 0  {460n+edge} {vdd}
+                                 510n {vdd}  {510n+edge} 0  635n 0  {635n+edge} {vdd}  685n {vdd}  {685n+edge} 0)
Vcode5    code5_source    0  pwl(0 {vdd}  435n {vdd}  {435n+edge} 0  460n 0  {460n+edge} {vdd}
+                                 610n {vdd}  {610n+edge} 0  635n 0  {635n+edge} {vdd})
Vcode_up  code_up_source  0  pwl(0 0  85n 0  {85n+edge} {vdd}  110n {vdd}  {110n+edge} 0
+                                 260n 0  {260n+edge} {vdd}  285n {vdd}  {285n+edge} 0)
Vshift    shift_source    0  0
Rtrack    track_source    TRACK     50
Rresample resample_source RESAMPLE  50
Rcode5    code5_source    CODE5     50
Rcode4    code_up_source  CODE4     50
Rcode3    code_up_source  CODE3     50
Rcode2    code_up_source  CODE2     50
Rcode1    code_up_source  CODE1     50
Rcode0    code_up_source  CODE0     50
Rshift    shift_source    SHIFT     50

* ----------------------------------------------------------------------------
* Blocks under test and loads
* ----------------------------------------------------------------------------

Xswitch VDD 0 VINP VINN VREFP VREFN VTOP TRACK RESAMPLE XP XN
+ BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6
+ sampling_switch

Xdac VDD 0 VREFP VREFN XP XN
+ BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6
+ AOP AON TRACK RESAMPLE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 SHIFT cdac

* Comparator input pair, a stand-in until the comparator cell is placed here
Xload_xp  VDD  XP  VDD  VDD  sg13_lv_pmos w=8u l=0.13u
Xload_xn  VDD  XN  VDD  VDD  sg13_lv_pmos w=8u l=0.13u

Vamp_cm        amp_cm      0       0.54
Raop           amp_cm      AOP     2k
Raon           amp_cm      AON     2k

* ----------------------------------------------------------------------------
* Run and count
* ----------------------------------------------------------------------------

* Waiver: the gate-to-bulk voltage of the sampling switches (the NMOS that
* join VINP or VINN to a bottom-plate line under gate_p or gate_n) reaches
* VIN + VDD. It exceeds 1.6 V only while the channel is formed, and the
* channel then holds the oxide at about VDD, so only the depletion region
* under it carries the rest. benches/soa_post.py counts these lines apart,
* finding the switches by their nets, since an extraction renames devices.
* release_vds_v is the largest VDS of the release NAND's upper NMOS, the
* device nearest its limit in earlier runs.
.control
save v(xp) v(xn) v(xswitch.boot_reset_gate) v(xswitch.release_nand_s1)
tran 20p 700n 0 0.5n
let release_vds = v(xswitch.boot_reset_gate) - v(xswitch.release_nand_s1)
meas tran release_vds_max max release_vds from=1n to=700n
let release_vds_v = release_vds_max
echo "release_vds_v = $&release_vds_v"
.endc

.end
