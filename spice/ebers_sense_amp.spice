* EBERS latch sense amplifier with PMOS bit-line isolation and output latch

* sn follows bl and snb follows blb, so a stored 1 pulls snb low.

.subckt ebers_sense_amp bl blb sae sa_iso pre_n rst_n dout vdd vss

* isolation, off while sensing (sae) or writing (sa_iso)
* two in series so neither control needs a gate in front of it
* 0.55 um passes a full-swing bit line well before sae and keeps the sae load small
xiso_bl_sense   bl      sae    iso_bl  vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.08 pd=1.68 ps=0.84
xiso_bl_write   iso_bl  sa_iso sn      vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.08 as=0.16 pd=0.84 ps=1.68
xiso_blb_sense  blb     sae    iso_blb vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.08 pd=1.68 ps=0.84
xiso_blb_write  iso_blb sa_iso snb     vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.08 as=0.16 pd=0.84 ps=1.68

* sense-node restore
* gated by sae too, so it never fights the latch while precharge overlaps sensing
* small, the sense nodes have the whole precharge phase to recover
* Each side has its own enable. Nothing may join sn and snb while pre_n is low and
* sae still holds the latch after a read: an equalizer, or a shared enable node,
* did so and cost about a picojoule a read over 16 columns.
xrestore_en_sn  pch_sn  sae   vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
xrestore_en_snb pch_snb sae   vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
xrestore_sn     sn      pre_n pch_sn  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrestore_snb    snb     pre_n pch_snb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cross-coupled latch
* input pair 1/0.3, side by side in one orientation, offset sigma 14 mV at ss
xlatch_n_sn  sn  snb tail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.15 pd=2.58 ps=1.3
xlatch_n_snb snb sn  tail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.15 pd=2.58 ps=1.3
xlatch_p_sn  sn  snb vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_p_snb snb sn  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, 1.0 um in one device keeps sae light
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output latch, set by snb low and reset by sn low, rst_n forces dout to 0
* The sense nodes drive it directly. Only the falling bit line's node can drop, so the
* latch takes the right value as the node follows its bit line and the sense latch
* confirms it. Each sense node drives the bottom NMOS of its stack, 0.84/0.42 um on
* both sides, no wider because that gate charges with the node on every read. On the
* top input the gate load followed the latch's stored state and gave the sense latch
* a 39 mV systematic offset at ss.
xlatch_q  qb snb q          vdd vss ebers_nand2 wn=0.84 wp=0.42
xlatch_qb q rst_n sn qb     vdd vss ebers_nand3 wn=0.84 wp=0.42

* output buffer, drives a flop input, 10 fF of wire and about 5 fF of run to the pin
xdout qb dout vdd vss ebers_inv wn=0.6 wp=1.2

.ends ebers_sense_amp
