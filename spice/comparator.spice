* ============================================================================
* comparator.spice   PMOS-input StrongARM latch with SR latch
* ============================================================================

.subckt comparator VDD VSS INP INN CLK EN OUTP OUTN

* ----------------------------------------------------------------------------
* Evaluate gating
* ----------------------------------------------------------------------------
* clock inverter
XMCKN  CLKB  CLK   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum logic
XMCKP  CLKB  CLK   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1  $ balanced edges

* EVALB = NAND(CLKB, EN)
XMGN1  EVALB CLKB  GMID  VSS  sg13_lv_nmos w=2u   l=0.13u ng=2  $ stacked, sharp fall
XMGN2  GMID  EN    VSS   VSS  sg13_lv_nmos w=2u   l=0.13u ng=2  $ stacked, sharp fall
XMGP1  EVALB CLKB  VDD   VDD  sg13_lv_pmos w=2u   l=0.13u ng=2  $ drives the reset gates
XMGP2  EVALB EN    VDD   VDD  sg13_lv_pmos w=2u   l=0.13u ng=2  $ drives the reset gates

* ----------------------------------------------------------------------------
* StrongARM
* ----------------------------------------------------------------------------
* The tail is sized for the decision time, and the preamplifier gain, set by
* the pair's gm/Id, stays about the same at the larger current. TAIL is tied
* to ground in reset: left floating, it drifted with the length of the reset,
* and the pair's gate charge on X drifted with it.
XMT    TAIL  EVALB VDD   VDD  sg13_lv_pmos w=4u   l=1u    ng=2  $ 114 uA at tt, halves about the centre line
XMRT   TAIL  EVALB VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=2  $ clears TAIL in under 1 ns, halves about the centre line

* input pair
XMIP   DA    INP   TAIL  TAIL sg13_lv_pmos w=16u  l=0.4u  ng=4  $ area for offset
XMIN   DB    INN   TAIL  TAIL sg13_lv_pmos w=16u  l=0.4u  ng=4  $ area for offset

* cross-coupled PMOS
XMXA   LN    LP    DA    VDD  sg13_lv_pmos w=6u   l=0.5u  ng=2  $ body on VDD raises Vth
XMXB   LP    LN    DB    VDD  sg13_lv_pmos w=6u   l=0.5u  ng=2  $ body on VDD raises Vth

* cross-coupled NMOS
XMLA   LN    LP    VSS   VSS  sg13_lv_nmos w=2u   l=0.5u  ng=2  $ long for offset, short enough to regenerate
XMLB   LP    LN    VSS   VSS  sg13_lv_nmos w=2u   l=0.5u  ng=2  $ long for offset, short enough to regenerate

* reset to ground
XMRDA  DA    EVALB VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ clears in under 1 ns
XMRDB  DB    EVALB VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ clears in under 1 ns
XMRLN  LN    EVALB VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ clears in under 1 ns
XMRLP  LP    EVALB VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ clears in under 1 ns

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------
* The latch nodes are buffered so that their load does not depend on the last
* decision, which would otherwise add hysteresis. The weak NMOS puts the
* switching point above the common mode at which LP and LN start to split.
XMBPN  SETB  LP    VSS   VSS  sg13_lv_nmos w=0.3u l=0.4u  ng=1  $ high threshold
XMBPP  SETB  LP    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1  $ high threshold
XMBNN  RSTB  LN    VSS   VSS  sg13_lv_nmos w=0.3u l=0.4u  ng=1  $ high threshold
XMBNP  RSTB  LN    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1  $ high threshold

* NAND latch, holds while SETB and RSTB are high
XMSP1  OUTP  SETB  VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1  $ drives a flip-flop input
XMSP2  OUTP  OUTN  VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1  $ drives a flip-flop input
XMSN1  OUTP  SETB  SNN   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1  $ stacked pair
XMSN2  SNN   OUTN  VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1  $ stacked pair

XMRP1  OUTN  RSTB  VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1  $ drives a flip-flop input
XMRP2  OUTN  OUTP  VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1  $ drives a flip-flop input
XMRN1  OUTN  RSTB  RNN   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1  $ stacked pair
XMRN2  RNN   OUTP  VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1  $ stacked pair

.ends comparator
