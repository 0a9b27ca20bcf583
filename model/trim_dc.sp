weld-zero model bench, block deck: the FARS-DAC's 64 levels as the trim pair applies them
* wz_opamp (with wz_opamp_core and wz_bias) as a follower, INM tied to OUT, INP from 1.4 V through
* 1 kOhm, OUT loaded 10 kOhm || 20 pF, as in bench/trim.sp; wz_fars_dac drives TRP/TRM and HP/HM.
* The DAC's control lines are at VDD level, each from a source through 1 kOhm: the levels that
* the up-shifters hold (trim bench: logic_ok, every line within 5 % of a rail). DC solutions (the
* model needs levels, not settling), in two runs of this deck that the model bench fills in: first
* one operating point at code 32 (the line sources are DC sources there), then one DC sweep of a
* control voltage SW through every state, one point a state (state k at SW = k, each line a
* B-source of SW), so that each state is solved by Newton from the one before; the first starts
* from the first run's whole solution. One op a state cost a new analysis each, about 1 s of
* setting up the devices against a few iterations (doc/design_notes.rst, "Operating points by
* Newton, not gmin stepping"). Per state k the deck prints
*   t_k   = V(OUT) - V(INP)   (mV, the follower's offset with the trim of that state)
*   vd_k  = V(TRP) - V(TRM)   (mV)      vcm_k = (V(TRP) + V(TRM))/2 (V)
* States 0..63: code n with CAL = 0; then code 32 and code 31 with CAL = 1 (the half-step pair's
* -u applied, HP = T32, HM = T33), which give the half-step h = t(n, CAL 0) - t(n, CAL 1).
.include @@ROOT@@/cells/wz_opamp.sp
.include @@ROOT@@/cells/wz_opamp_out.sp

VDD VDD 0 {vdd}
* VCM, the DAC string's reference: 1.4 V through 1 kOhm with 1 nF (D4)
VCMS VCMS 0 dc 1.4
RVCM VCMS VCM 1k
CVCM VCM 0 1n
* control lines at VDD level, 1 kOhm each: DC sources at code 32, or B-sources of SW (see above)
@@LINES@@
RS   S_D   SH    1k
RSB  SB_D  SH_B  1k
RK0  K0_D  K0H   1k
RK1  K1_D  K1H   1k
RK2  K2_D  K2H   1k
RK3  K3_D  K3H   1k
RK4  K4_D  K4H   1k
RK0B K0B_D K0H_B 1k
RK1B K1B_D K1H_B 1k
RK2B K2B_D K2H_B 1k
RK3B K3B_D K3H_B 1k
RK4B K4B_D K4H_B 1k
RC   C_D   CALH   1k
RCB  CB_D  CALH_B 1k

Xdac VDD 0 VCM SH SH_B K0H K1H K2H K3H K4H K0H_B K1H_B K2H_B K3H_B K4H_B CALH CALH_B
+ TRP TRM HP HM wz_fars_dac
Xbias VDD 0 VBP VBPC VBNC VBN wz_bias
VINS INS 0 dc 1.4
RINS INS INP 1k
Xamp VDD 0 INP OUT OUT TRP TRM HP HM VBP VBPC VBNC VBN wz_opamp
RL OUT 0 10k
CL OUT 0 20p
* estimated wire loads, as in wz_top
XcTRP TRP 0 cparasitic c=20f
XcTRM TRM 0 cparasitic c=20f
XcHP  HP  0 cparasitic c=20f
XcHM  HM  0 cparasitic c=20f
* rshunt (10 GOhm on every node) gives the extracted core's capacitor-only nodes and the DAC's
* off tree a DC path, as in bench/ac.sp. Not KLU: with it, the first operating point's source
* stepping printed 'singular matrix' on a core device at tt with the core's tail loop (CI's run
* of 3a49000), which the model bench rightly counts as a failed run
.options rshunt=1e10
* the self-biased core's operating point (as in bench/ac.sp), or, for the states, the solution of
* a first run at code 32 (every node: the starting guess, so that no state needs source stepping)
@@NODESETS@@

.control
set num_threads=1
@@STATES@@
echo "states_done = 1"
.endc
.end
