* ==============================================================================
* spacing_detector.sp : rising tap gap meter, first-order sigma-delta
* ==============================================================================
* Wire loads come from a floorplan sketch of 45 um by 50 um. The nine tap
* gates sit in a column at 3 um pitch on the left edge, the swap gates in a
* column beside them, the tree A and tree B tri-states in two columns with
* node_a and node_b as metal2 spines, the decoder in a fifth column, and the
* XOR, swap flops, follower, comparator and latch on the right under the MIM
* plates of vint and vdump. Figures from
* the kit's magic extraction rules: metal1 0.16 um wide with neighbours
* 0.5 um away 0.21 fF/um (85 aF/um to substrate, 65 aF/um a side), metal2
* 0.2 um wide 0.25 fF/um (73 + 2 x 88 aF/um).
.subckt spacing_detector tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ select2 select1 select0 hk_clk enable det vdd vss

* ------------------------------------------------------------------------------
* Tap gates
* ------------------------------------------------------------------------------
* NAND2 of tap and enable, so nothing behind the taps toggles while the
* detector is off. The tap device sits at the output and the enable device at
* the rail, where its static gate adds no spread to the edge.
XMt0p   tapb0    tap0     vdd      vdd  sg13_lv_pmos w=4u    l=0.13u ng=2  $ wide for matching, 2 um fingers
XMt0e   tapb0    enable     vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u  $ holds tapb high when off
XMt0n   tapb0    tap0     tapm0    vss  sg13_lv_nmos w=4u    l=0.13u ng=2  $ as the PMOS through the stack
XMt0s   tapm0    enable     vss      vss  sg13_lv_nmos w=8u    l=0.13u ng=2  $ twice the tap device, so that one sets the edge
XMt1p   tapb1    tap1     vdd      vdd  sg13_lv_pmos w=4u    l=0.13u ng=2
XMt1e   tapb1    enable     vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMt1n   tapb1    tap1     tapm1    vss  sg13_lv_nmos w=4u    l=0.13u ng=2
XMt1s   tapm1    enable     vss      vss  sg13_lv_nmos w=8u    l=0.13u ng=2
XMt2p   tapb2    tap2     vdd      vdd  sg13_lv_pmos w=4u    l=0.13u ng=2
XMt2e   tapb2    enable     vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMt2n   tapb2    tap2     tapm2    vss  sg13_lv_nmos w=4u    l=0.13u ng=2
XMt2s   tapm2    enable     vss      vss  sg13_lv_nmos w=8u    l=0.13u ng=2
XMt3p   tapb3    tap3     vdd      vdd  sg13_lv_pmos w=4u    l=0.13u ng=2
XMt3e   tapb3    enable     vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMt3n   tapb3    tap3     tapm3    vss  sg13_lv_nmos w=4u    l=0.13u ng=2
XMt3s   tapm3    enable     vss      vss  sg13_lv_nmos w=8u    l=0.13u ng=2
XMt4p   tapb4    tap4     vdd      vdd  sg13_lv_pmos w=4u    l=0.13u ng=2
XMt4e   tapb4    enable     vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMt4n   tapb4    tap4     tapm4    vss  sg13_lv_nmos w=4u    l=0.13u ng=2
XMt4s   tapm4    enable     vss      vss  sg13_lv_nmos w=8u    l=0.13u ng=2
XMt5p   tapb5    tap5     vdd      vdd  sg13_lv_pmos w=4u    l=0.13u ng=2
XMt5e   tapb5    enable     vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMt5n   tapb5    tap5     tapm5    vss  sg13_lv_nmos w=4u    l=0.13u ng=2
XMt5s   tapm5    enable     vss      vss  sg13_lv_nmos w=8u    l=0.13u ng=2
XMt6p   tapb6    tap6     vdd      vdd  sg13_lv_pmos w=4u    l=0.13u ng=2
XMt6e   tapb6    enable     vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMt6n   tapb6    tap6     tapm6    vss  sg13_lv_nmos w=4u    l=0.13u ng=2
XMt6s   tapm6    enable     vss      vss  sg13_lv_nmos w=8u    l=0.13u ng=2
XMt7p   tapb7    tap7     vdd      vdd  sg13_lv_pmos w=4u    l=0.13u ng=2
XMt7e   tapb7    enable     vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMt7n   tapb7    tap7     tapm7    vss  sg13_lv_nmos w=4u    l=0.13u ng=2
XMt7s   tapm7    enable     vss      vss  sg13_lv_nmos w=8u    l=0.13u ng=2
XMt8p   tapb8    tap8     vdd      vdd  sg13_lv_pmos w=4u    l=0.13u ng=2
XMt8e   tapb8    enable     vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMt8n   tapb8    tap8     tapm8    vss  sg13_lv_nmos w=4u    l=0.13u ng=2
XMt8s   tapm8    enable     vss      vss  sg13_lv_nmos w=8u    l=0.13u ng=2

* ------------------------------------------------------------------------------
* Select decoder
* ------------------------------------------------------------------------------
* One-hot enables, sel<k> for pair k: legs a<k> and b<k>.
* Each output drives the enable gates of two legs. At minimum size they took
* most of half a period to settle at the slow corner, and the first window
* after a select change read up to 2.8 ps off, so the decoder is four times
* minimum.
XMs0p   sb0      select0  vdd      vdd  sg13_lv_pmos w=2.4u  l=0.13u
XMs0n   sb0      select0  vss      vss  sg13_lv_nmos w=1.2u  l=0.13u
XMs1p   sb1      select1  vdd      vdd  sg13_lv_pmos w=2.4u  l=0.13u
XMs1n   sb1      select1  vss      vss  sg13_lv_nmos w=1.2u  l=0.13u
XMs2p   sb2      select2  vdd      vdd  sg13_lv_pmos w=2.4u  l=0.13u
XMs2n   sb2      select2  vss      vss  sg13_lv_nmos w=1.2u  l=0.13u
XMd0p0  selb0    sb2        vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMd0p1  selb0    sb1        vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMd0p2  selb0    sb0        vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMd0n0  selb0    sb2        dm0_1    vss  sg13_lv_nmos w=1.8u  l=0.13u  $ stack of three at 1.5x
XMd0n1  dm0_1    sb1        dm0_2    vss  sg13_lv_nmos w=1.8u  l=0.13u
XMd0n2  dm0_2    sb0        vss      vss  sg13_lv_nmos w=1.8u  l=0.13u
XMd0ip  sel0     selb0    vdd      vdd  sg13_lv_pmos w=2.4u  l=0.13u
XMd0in  sel0     selb0    vss      vss  sg13_lv_nmos w=1.2u  l=0.13u
XMd1p0  selb1    sb2        vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMd1p1  selb1    sb1        vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMd1p2  selb1    select0    vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMd1n0  selb1    sb2        dm1_1    vss  sg13_lv_nmos w=1.8u  l=0.13u
XMd1n1  dm1_1    sb1        dm1_2    vss  sg13_lv_nmos w=1.8u  l=0.13u
XMd1n2  dm1_2    select0    vss      vss  sg13_lv_nmos w=1.8u  l=0.13u
XMd1ip  sel1     selb1    vdd      vdd  sg13_lv_pmos w=2.4u  l=0.13u
XMd1in  sel1     selb1    vss      vss  sg13_lv_nmos w=1.2u  l=0.13u
XMd2p0  selb2    sb2        vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMd2p1  selb2    select1    vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMd2p2  selb2    sb0        vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMd2n0  selb2    sb2        dm2_1    vss  sg13_lv_nmos w=1.8u  l=0.13u
XMd2n1  dm2_1    select1    dm2_2    vss  sg13_lv_nmos w=1.8u  l=0.13u
XMd2n2  dm2_2    sb0        vss      vss  sg13_lv_nmos w=1.8u  l=0.13u
XMd2ip  sel2     selb2    vdd      vdd  sg13_lv_pmos w=2.4u  l=0.13u
XMd2in  sel2     selb2    vss      vss  sg13_lv_nmos w=1.2u  l=0.13u
XMd3p0  selb3    sb2        vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMd3p1  selb3    select1    vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMd3p2  selb3    select0    vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMd3n0  selb3    sb2        dm3_1    vss  sg13_lv_nmos w=1.8u  l=0.13u
XMd3n1  dm3_1    select1    dm3_2    vss  sg13_lv_nmos w=1.8u  l=0.13u
XMd3n2  dm3_2    select0    vss      vss  sg13_lv_nmos w=1.8u  l=0.13u
XMd3ip  sel3     selb3    vdd      vdd  sg13_lv_pmos w=2.4u  l=0.13u
XMd3in  sel3     selb3    vss      vss  sg13_lv_nmos w=1.2u  l=0.13u
XMd4p0  selb4    select2    vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMd4p1  selb4    sb1        vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMd4p2  selb4    sb0        vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMd4n0  selb4    select2    dm4_1    vss  sg13_lv_nmos w=1.8u  l=0.13u
XMd4n1  dm4_1    sb1        dm4_2    vss  sg13_lv_nmos w=1.8u  l=0.13u
XMd4n2  dm4_2    sb0        vss      vss  sg13_lv_nmos w=1.8u  l=0.13u
XMd4ip  sel4     selb4    vdd      vdd  sg13_lv_pmos w=2.4u  l=0.13u
XMd4in  sel4     selb4    vss      vss  sg13_lv_nmos w=1.2u  l=0.13u
XMd5p0  selb5    select2    vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMd5p1  selb5    sb1        vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMd5p2  selb5    select0    vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMd5n0  selb5    select2    dm5_1    vss  sg13_lv_nmos w=1.8u  l=0.13u
XMd5n1  dm5_1    sb1        dm5_2    vss  sg13_lv_nmos w=1.8u  l=0.13u
XMd5n2  dm5_2    select0    vss      vss  sg13_lv_nmos w=1.8u  l=0.13u
XMd5ip  sel5     selb5    vdd      vdd  sg13_lv_pmos w=2.4u  l=0.13u
XMd5in  sel5     selb5    vss      vss  sg13_lv_nmos w=1.2u  l=0.13u
XMd6p0  selb6    select2    vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMd6p1  selb6    select1    vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMd6p2  selb6    sb0        vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMd6n0  selb6    select2    dm6_1    vss  sg13_lv_nmos w=1.8u  l=0.13u
XMd6n1  dm6_1    select1    dm6_2    vss  sg13_lv_nmos w=1.8u  l=0.13u
XMd6n2  dm6_2    sb0        vss      vss  sg13_lv_nmos w=1.8u  l=0.13u
XMd6ip  sel6     selb6    vdd      vdd  sg13_lv_pmos w=2.4u  l=0.13u
XMd6in  sel6     selb6    vss      vss  sg13_lv_nmos w=1.2u  l=0.13u
XMd7p0  selb7    select2    vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMd7p1  selb7    select1    vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMd7p2  selb7    select0    vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMd7n0  selb7    select2    dm7_1    vss  sg13_lv_nmos w=1.8u  l=0.13u
XMd7n1  dm7_1    select1    dm7_2    vss  sg13_lv_nmos w=1.8u  l=0.13u
XMd7n2  dm7_2    select0    vss      vss  sg13_lv_nmos w=1.8u  l=0.13u
XMd7ip  sel7     selb7    vdd      vdd  sg13_lv_pmos w=2.4u  l=0.13u
XMd7in  sel7     selb7    vss      vss  sg13_lv_nmos w=1.2u  l=0.13u

* ------------------------------------------------------------------------------
* Swap gates
* ------------------------------------------------------------------------------
* Legs a<k> and b<k> take tap k and tap k+1 while swap is low and the other
* way round while it is high. swap changes on alternate hk_clk cycles, so
* each leg carries each tap for half the count and the legs' share of the
* pair offset cancels in it (seed 2: up to 4.2 ps in one state, 2.4 ps in
* the mean). The tap gates' share stays. At 2 um these gates put an
* estimated 300 ohm in front of a leg's 13 fF, a few ps common to all legs.

* pair 0
XMu0a0n  ina0     swap_b     tapb0    vss  sg13_lv_nmos w=2u    l=0.13u  $ wide for a small delay
XMu0a0p  ina0     swap       tapb0    vdd  sg13_lv_pmos w=2u    l=0.13u
XMu0a1n  ina0     swap       tapb1    vss  sg13_lv_nmos w=2u    l=0.13u
XMu0a1p  ina0     swap_b     tapb1    vdd  sg13_lv_pmos w=2u    l=0.13u
XMu0b0n  inb0     swap_b     tapb1    vss  sg13_lv_nmos w=2u    l=0.13u
XMu0b0p  inb0     swap       tapb1    vdd  sg13_lv_pmos w=2u    l=0.13u
XMu0b1n  inb0     swap       tapb0    vss  sg13_lv_nmos w=2u    l=0.13u
XMu0b1p  inb0     swap_b     tapb0    vdd  sg13_lv_pmos w=2u    l=0.13u

* pair 1
XMu1a0n  ina1     swap_b     tapb1    vss  sg13_lv_nmos w=2u    l=0.13u
XMu1a0p  ina1     swap       tapb1    vdd  sg13_lv_pmos w=2u    l=0.13u
XMu1a1n  ina1     swap       tapb2    vss  sg13_lv_nmos w=2u    l=0.13u
XMu1a1p  ina1     swap_b     tapb2    vdd  sg13_lv_pmos w=2u    l=0.13u
XMu1b0n  inb1     swap_b     tapb2    vss  sg13_lv_nmos w=2u    l=0.13u
XMu1b0p  inb1     swap       tapb2    vdd  sg13_lv_pmos w=2u    l=0.13u
XMu1b1n  inb1     swap       tapb1    vss  sg13_lv_nmos w=2u    l=0.13u
XMu1b1p  inb1     swap_b     tapb1    vdd  sg13_lv_pmos w=2u    l=0.13u

* pair 2
XMu2a0n  ina2     swap_b     tapb2    vss  sg13_lv_nmos w=2u    l=0.13u
XMu2a0p  ina2     swap       tapb2    vdd  sg13_lv_pmos w=2u    l=0.13u
XMu2a1n  ina2     swap       tapb3    vss  sg13_lv_nmos w=2u    l=0.13u
XMu2a1p  ina2     swap_b     tapb3    vdd  sg13_lv_pmos w=2u    l=0.13u
XMu2b0n  inb2     swap_b     tapb3    vss  sg13_lv_nmos w=2u    l=0.13u
XMu2b0p  inb2     swap       tapb3    vdd  sg13_lv_pmos w=2u    l=0.13u
XMu2b1n  inb2     swap       tapb2    vss  sg13_lv_nmos w=2u    l=0.13u
XMu2b1p  inb2     swap_b     tapb2    vdd  sg13_lv_pmos w=2u    l=0.13u

* pair 3
XMu3a0n  ina3     swap_b     tapb3    vss  sg13_lv_nmos w=2u    l=0.13u
XMu3a0p  ina3     swap       tapb3    vdd  sg13_lv_pmos w=2u    l=0.13u
XMu3a1n  ina3     swap       tapb4    vss  sg13_lv_nmos w=2u    l=0.13u
XMu3a1p  ina3     swap_b     tapb4    vdd  sg13_lv_pmos w=2u    l=0.13u
XMu3b0n  inb3     swap_b     tapb4    vss  sg13_lv_nmos w=2u    l=0.13u
XMu3b0p  inb3     swap       tapb4    vdd  sg13_lv_pmos w=2u    l=0.13u
XMu3b1n  inb3     swap       tapb3    vss  sg13_lv_nmos w=2u    l=0.13u
XMu3b1p  inb3     swap_b     tapb3    vdd  sg13_lv_pmos w=2u    l=0.13u

* pair 4
XMu4a0n  ina4     swap_b     tapb4    vss  sg13_lv_nmos w=2u    l=0.13u
XMu4a0p  ina4     swap       tapb4    vdd  sg13_lv_pmos w=2u    l=0.13u
XMu4a1n  ina4     swap       tapb5    vss  sg13_lv_nmos w=2u    l=0.13u
XMu4a1p  ina4     swap_b     tapb5    vdd  sg13_lv_pmos w=2u    l=0.13u
XMu4b0n  inb4     swap_b     tapb5    vss  sg13_lv_nmos w=2u    l=0.13u
XMu4b0p  inb4     swap       tapb5    vdd  sg13_lv_pmos w=2u    l=0.13u
XMu4b1n  inb4     swap       tapb4    vss  sg13_lv_nmos w=2u    l=0.13u
XMu4b1p  inb4     swap_b     tapb4    vdd  sg13_lv_pmos w=2u    l=0.13u

* pair 5
XMu5a0n  ina5     swap_b     tapb5    vss  sg13_lv_nmos w=2u    l=0.13u
XMu5a0p  ina5     swap       tapb5    vdd  sg13_lv_pmos w=2u    l=0.13u
XMu5a1n  ina5     swap       tapb6    vss  sg13_lv_nmos w=2u    l=0.13u
XMu5a1p  ina5     swap_b     tapb6    vdd  sg13_lv_pmos w=2u    l=0.13u
XMu5b0n  inb5     swap_b     tapb6    vss  sg13_lv_nmos w=2u    l=0.13u
XMu5b0p  inb5     swap       tapb6    vdd  sg13_lv_pmos w=2u    l=0.13u
XMu5b1n  inb5     swap       tapb5    vss  sg13_lv_nmos w=2u    l=0.13u
XMu5b1p  inb5     swap_b     tapb5    vdd  sg13_lv_pmos w=2u    l=0.13u

* pair 6
XMu6a0n  ina6     swap_b     tapb6    vss  sg13_lv_nmos w=2u    l=0.13u
XMu6a0p  ina6     swap       tapb6    vdd  sg13_lv_pmos w=2u    l=0.13u
XMu6a1n  ina6     swap       tapb7    vss  sg13_lv_nmos w=2u    l=0.13u
XMu6a1p  ina6     swap_b     tapb7    vdd  sg13_lv_pmos w=2u    l=0.13u
XMu6b0n  inb6     swap_b     tapb7    vss  sg13_lv_nmos w=2u    l=0.13u
XMu6b0p  inb6     swap       tapb7    vdd  sg13_lv_pmos w=2u    l=0.13u
XMu6b1n  inb6     swap       tapb6    vss  sg13_lv_nmos w=2u    l=0.13u
XMu6b1p  inb6     swap_b     tapb6    vdd  sg13_lv_pmos w=2u    l=0.13u

* pair 7
XMu7a0n  ina7     swap_b     tapb7    vss  sg13_lv_nmos w=2u    l=0.13u
XMu7a0p  ina7     swap       tapb7    vdd  sg13_lv_pmos w=2u    l=0.13u
XMu7a1n  ina7     swap       tapb8    vss  sg13_lv_nmos w=2u    l=0.13u
XMu7a1p  ina7     swap_b     tapb8    vdd  sg13_lv_pmos w=2u    l=0.13u
XMu7b0n  inb7     swap_b     tapb8    vss  sg13_lv_nmos w=2u    l=0.13u
XMu7b0p  inb7     swap       tapb8    vdd  sg13_lv_pmos w=2u    l=0.13u
XMu7b1n  inb7     swap       tapb7    vss  sg13_lv_nmos w=2u    l=0.13u
XMu7b1p  inb7     swap_b     tapb7    vdd  sg13_lv_pmos w=2u    l=0.13u

* ------------------------------------------------------------------------------
* Tree A (tap k, tap k+1 while swapped)
* ------------------------------------------------------------------------------
* Eight tri-states share one node. Each has its data devices at the rails and
* its enable devices at the node, so the taps of idle pairs cannot couple into
* it. Both trees are alike, so tap k and tap k+1 take the same path. Their
* delay spread under mismatch sets the detector's error, so they are wide.
* The PMOS pair carries the rising edge that is read, and at twice the width
* of the NMOS it cut the worst pair offset of nine mismatch seeds from 4.2 to
* 3.2 ps rms.
XMa0pi  a0_p     ina0     vdd      vdd  sg13_lv_pmos w=8u    l=0.13u ng=4  $ 2 um fingers
XMa0pe  node_a     selb0    a0_p     vdd  sg13_lv_pmos w=8u    l=0.13u ng=4  $ drains shared by finger pairs
XMa0ne  node_a     sel0     a0_n     vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMa0ni  a0_n     ina0     vss      vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMa1pi  a1_p     ina1     vdd      vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMa1pe  node_a     selb1    a1_p     vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMa1ne  node_a     sel1     a1_n     vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMa1ni  a1_n     ina1     vss      vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMa2pi  a2_p     ina2     vdd      vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMa2pe  node_a     selb2    a2_p     vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMa2ne  node_a     sel2     a2_n     vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMa2ni  a2_n     ina2     vss      vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMa3pi  a3_p     ina3     vdd      vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMa3pe  node_a     selb3    a3_p     vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMa3ne  node_a     sel3     a3_n     vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMa3ni  a3_n     ina3     vss      vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMa4pi  a4_p     ina4     vdd      vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMa4pe  node_a     selb4    a4_p     vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMa4ne  node_a     sel4     a4_n     vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMa4ni  a4_n     ina4     vss      vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMa5pi  a5_p     ina5     vdd      vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMa5pe  node_a     selb5    a5_p     vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMa5ne  node_a     sel5     a5_n     vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMa5ni  a5_n     ina5     vss      vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMa6pi  a6_p     ina6     vdd      vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMa6pe  node_a     selb6    a6_p     vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMa6ne  node_a     sel6     a6_n     vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMa6ni  a6_n     ina6     vss      vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMa7pi  a7_p     ina7     vdd      vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMa7pe  node_a     selb7    a7_p     vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMa7ne  node_a     sel7     a7_n     vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMa7ni  a7_n     ina7     vss      vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMaop   edge_a   node_a     vdd      vdd  sg13_lv_pmos w=4u    l=0.13u  $ restores the edge for the XOR
XMaon   edge_a   node_a     vss      vss  sg13_lv_nmos w=2u    l=0.13u

* ------------------------------------------------------------------------------
* Tree B (tap k+1, tap k while swapped)
* ------------------------------------------------------------------------------
XMb0pi  b0_p     inb0     vdd      vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMb0pe  node_b     selb0    b0_p     vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMb0ne  node_b     sel0     b0_n     vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMb0ni  b0_n     inb0     vss      vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMb1pi  b1_p     inb1     vdd      vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMb1pe  node_b     selb1    b1_p     vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMb1ne  node_b     sel1     b1_n     vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMb1ni  b1_n     inb1     vss      vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMb2pi  b2_p     inb2     vdd      vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMb2pe  node_b     selb2    b2_p     vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMb2ne  node_b     sel2     b2_n     vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMb2ni  b2_n     inb2     vss      vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMb3pi  b3_p     inb3     vdd      vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMb3pe  node_b     selb3    b3_p     vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMb3ne  node_b     sel3     b3_n     vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMb3ni  b3_n     inb3     vss      vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMb4pi  b4_p     inb4     vdd      vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMb4pe  node_b     selb4    b4_p     vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMb4ne  node_b     sel4     b4_n     vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMb4ni  b4_n     inb4     vss      vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMb5pi  b5_p     inb5     vdd      vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMb5pe  node_b     selb5    b5_p     vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMb5ne  node_b     sel5     b5_n     vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMb5ni  b5_n     inb5     vss      vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMb6pi  b6_p     inb6     vdd      vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMb6pe  node_b     selb6    b6_p     vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMb6ne  node_b     sel6     b6_n     vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMb6ni  b6_n     inb6     vss      vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMb7pi  b7_p     inb7     vdd      vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMb7pe  node_b     selb7    b7_p     vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMb7ne  node_b     sel7     b7_n     vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMb7ni  b7_n     inb7     vss      vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMbop   edge_b   node_b     vdd      vdd  sg13_lv_pmos w=4u    l=0.13u
XMbon   edge_b   node_b     vss      vss  sg13_lv_nmos w=2u    l=0.13u

* tapb0 and tapb8 each reach one leg through two swap gates, where the other
* taps reach two legs through four. A disabled tri-state behind two more swap
* gates, one held on and one held off, gives them the load of the other taps.
XMy0on  inz0       vdd        tapb0    vss  sg13_lv_nmos w=2u    l=0.13u  $ as a swap gate, held on
XMy0op  inz0       vss        tapb0    vdd  sg13_lv_pmos w=2u    l=0.13u
XMy0fn  inz0       vss        tapb0    vss  sg13_lv_nmos w=2u    l=0.13u  $ as a swap gate, held off
XMy0fp  inz0       vdd        tapb0    vdd  sg13_lv_pmos w=2u    l=0.13u
XMy8on  inz8       vdd        tapb8    vss  sg13_lv_nmos w=2u    l=0.13u
XMy8op  inz8       vss        tapb8    vdd  sg13_lv_pmos w=2u    l=0.13u
XMy8fn  inz8       vss        tapb8    vss  sg13_lv_nmos w=2u    l=0.13u
XMy8fp  inz8       vdd        tapb8    vdd  sg13_lv_pmos w=2u    l=0.13u
XMz0pi  z0_p       inz0     vdd      vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMz0pe  z0_o       vdd        z0_p     vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMz0ne  z0_o       vss        z0_n     vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMz0ni  z0_n       inz0     vss      vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMz8pi  z8_p       inz8     vdd      vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMz8pe  z8_o       vdd        z8_p     vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XMz8ne  z8_o       vss        z8_n     vss  sg13_lv_nmos w=2u    l=0.13u ng=2
XMz8ni  z8_n       inz8     vss      vss  sg13_lv_nmos w=2u    l=0.13u ng=2

* ------------------------------------------------------------------------------
* XOR
* ------------------------------------------------------------------------------
* xor = NOR(a.b, NOR(a, b)), symmetric in its inputs. edge_a and edge_b are
* the inverted taps.
XMx1    nor_s    edge_a   vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u   $ stacked PMOS at twice width
XMx2    nor_ab   edge_b   nor_s    vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMx3    nor_ab   edge_a   vss      vss  sg13_lv_nmos w=0.4u  l=0.13u
XMx4    nor_ab   edge_b   vss      vss  sg13_lv_nmos w=0.4u  l=0.13u
XMx5    aoi_s    edge_a   aoi_t    vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMx6    aoi_s    edge_b   aoi_t    vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMx7    xor      nor_ab   aoi_s    vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMx8    xor      edge_a   and_s    vss  sg13_lv_nmos w=0.8u  l=0.13u
XMx9    and_s    edge_b   vss      vss  sg13_lv_nmos w=0.8u  l=0.13u
XMx10   xor      nor_ab   vss      vss  sg13_lv_nmos w=0.4u  l=0.13u
* enable low holds xor low. A running steering switch would otherwise pump
* vint up to the dump level.
XMx11   aoi_t    en_b     vdd      vdd  sg13_lv_pmos w=2.4u  l=0.13u
XMx12   xor      en_b     vss      vss  sg13_lv_nmos w=0.3u  l=0.13u

* The XOR pulse is passed on only while tap k is high, so the detector reads
* the rising-edge gap alone. The XOR's falling-gap pulse would add the stage's
* rise and fall mismatch, which trim must not follow because spacing is judged
* on rising edges. Tap k is on tree A while swap is low and on tree B while
* it is high, so the level is taken from that tree.
XMr1    a_level  edge_a   vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u   $ one gate, so it leads the XOR
XMr2    a_level  edge_a   vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMr9    b_level  edge_b   vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u   $ as XMr1, also loads edge_b as edge_a
XMr10   b_level  edge_b   vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMr3    rise_b   xor      vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMr4    rise_b   a_level  rise_p   vdd  sg13_lv_pmos w=1.2u  l=0.13u   $ series pair at twice width
XMr14   rise_b   swap_b   rise_p   vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMr15   rise_p   b_level  vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMr16   rise_p   swap     vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMr5    rise_b   xor      rise_s   vss  sg13_lv_nmos w=0.9u  l=0.13u   $ stack of three at three times width
XMr6    rise_s   a_level  rise_a   vss  sg13_lv_nmos w=0.9u  l=0.13u
XMr11   rise_a   swap_b   vss      vss  sg13_lv_nmos w=0.9u  l=0.13u
XMr12   rise_s   b_level  rise_c   vss  sg13_lv_nmos w=0.9u  l=0.13u
XMr13   rise_c   swap     vss      vss  sg13_lv_nmos w=0.9u  l=0.13u
XMr7    rise     rise_b   vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMr8    rise     rise_b   vss      vss  sg13_lv_nmos w=0.3u  l=0.13u

* ------------------------------------------------------------------------------
* Swap flops
* ------------------------------------------------------------------------------
* A static toggle flop on hk_clk sets the next swap state, and a second flop
* passes it on when both taps of the pair have risen (nor_ab high). For 3T/8
* from there both legs' inputs sit low, so the swap gates can change without
* a pulse. Changed straight from hk_clk at any phase, a swap could fall
* inside a pair's rising gap and add to its count. Static flops,
* because the bench parks hk_clk for microseconds.

* toggle on hk_clk
XMk1p  hk_n   hk_clk   vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u   $ minimum, one more gate on hk_clk
XMk1n  hk_n   hk_clk   vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMk2p  hk_p   hk_n   vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMk2n  hk_p   hk_n   vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMk3a  k3_p   t_sn   vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u   $ master, open while hk_clk is low
XMk3b  t_mn   hk_p   k3_p   vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMk3c  t_mn   hk_n   k3_n   vss  sg13_lv_nmos w=0.3u  l=0.13u
XMk3d  k3_n   t_sn   vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMk4p  t_m   t_mn   vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMk4n  t_m   t_mn   vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMk5a  k5_p   t_m   vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u   $ master keeper
XMk5b  t_mn   hk_n   k5_p   vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMk5c  t_mn   hk_p   k5_n   vss  sg13_lv_nmos w=0.3u  l=0.13u
XMk5d  k5_n   t_m   vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMk6a  k6_p   t_m   vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u   $ slave, open while hk_clk is high
XMk6b  t_sn   hk_n   k6_p   vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMk6c  t_sn   hk_p   k6_n   vss  sg13_lv_nmos w=0.3u  l=0.13u
XMk6d  k6_n   t_m   vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMk7p  toggle   t_sn   vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMk7n  toggle   t_sn   vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMk8a  k8_p   toggle   vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u   $ slave keeper
XMk8b  t_sn   hk_p   k8_p   vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMk8c  t_sn   hk_n   k8_n   vss  sg13_lv_nmos w=0.3u  l=0.13u
XMk8d  k8_n   toggle   vss      vss  sg13_lv_nmos w=0.3u  l=0.13u

* retimed on both taps high
XMq1p  both_n   nor_ab   vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u   $ minimum, one gate on the XOR's inner node
XMq1n  both_n   nor_ab   vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMq2p  both_p   both_n   vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMq2n  both_p   both_n   vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMq3a  q3_p   toggle   vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u   $ master, open while the pair is not both high
XMq3b  s_mn   both_p   q3_p   vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMq3c  s_mn   both_n   q3_n   vss  sg13_lv_nmos w=0.3u  l=0.13u
XMq3d  q3_n   toggle   vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMq4p  s_m   s_mn   vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMq4n  s_m   s_mn   vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMq5a  q5_p   s_m   vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMq5b  s_mn   both_n   q5_p   vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMq5c  s_mn   both_p   q5_n   vss  sg13_lv_nmos w=0.3u  l=0.13u
XMq5d  q5_n   s_m   vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMq6a  q6_p   s_m   vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u   $ slave, open while both taps are high
XMq6b  s_sn   both_n   q6_p   vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMq6c  s_sn   both_p   q6_n   vss  sg13_lv_nmos w=0.3u  l=0.13u
XMq6d  q6_n   s_m   vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMq7p  s_q   s_sn   vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMq7n  s_q   s_sn   vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMq8a  q8_p   s_q   vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMq8b  s_sn   both_p   q8_p   vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMq8c  s_sn   both_n   q8_n   vss  sg13_lv_nmos w=0.3u  l=0.13u
XMq8d  q8_n   s_q   vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMq9p  swap   s_sn   vdd      vdd  sg13_lv_pmos w=4u  l=0.13u   $ 64 um of swap gates, settled within 100 ps
XMq9n  swap   s_sn   vss      vss  sg13_lv_nmos w=2u  l=0.13u
XMq10p  swap_b   s_q   vdd      vdd  sg13_lv_pmos w=4u  l=0.13u
XMq10n  swap_b   s_q   vss      vss  sg13_lv_nmos w=2u  l=0.13u

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* enable low cuts the reference, so both integrator currents stop and vint
* holds its charge.
XMe1    en_b     enable   vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMe2    en_b     enable   vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMb1    r_top    en_b     vdd      vdd  sg13_lv_pmos w=1u    l=0.13u
XRb     r_top    vref     vss      rppd w=0.5u l=170u                  $ about 7 uA at typical
XMb2    vref     vref     vss      vss  sg13_lv_nmos w=0.5u  l=1u      $ reference diode, also the comparator threshold
XMb3    vref     en_b     vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMb4    pbias    vref     vss      vss  sg13_lv_nmos w=0.5u  l=1u
XMb5    pbias    pbias    vdd      vdd  sg13_lv_pmos w=2u    l=2u      $ long L for matching with XMi6
XMb6    pbias    enable   vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XCb     vref     vss      cap_cmim w=7u l=7u                           $ holds vref through comparator kickback

* ------------------------------------------------------------------------------
* Integrator
* ------------------------------------------------------------------------------
* Each rising-gap pulse pulls I from vint, and each det cycle returns I/4 for
* the whole hk_clk period, so at T/8 spacing half of the cycles are ones.
XCi     vint     vss      cap_cmim w=26u l=26u                         $ 1 pF, 40 mV per feedback cycle
* Both currents run all the time and are steered between vint and vdump,
* which a follower holds at vint. The steering nodes then sit at vint in
* either state, so the charge shared at each switch edge does not change
* with vint.
XMi1    steer_x  vref     vss      vss  sg13_lv_nmos w=0.5u  l=2u      $ half the reference, long for output resistance
XMi2    vint     rise     steer_x  vss  sg13_lv_nmos w=0.3u  l=0.13u
XMi3    vdump    rise_n   steer_x  vss  sg13_lv_nmos w=0.3u  l=0.13u   $ as XMi2
XMi4    rise_n   rise     vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u   $ lags rise, so the switches make before break
XMi5    rise_n   rise     vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMi6    steer_f  pbias    vdd      vdd  sg13_lv_pmos w=0.25u l=2u      $ an eighth of the reference
XMi7    vint     det_b    steer_f  vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMi8    vdump    det      steer_f  vdd  sg13_lv_pmos w=0.6u  l=0.13u   $ as XMi7

* ------------------------------------------------------------------------------
* Follower
* ------------------------------------------------------------------------------
* PMOS input pair, because vint sits near mid-supply and an NMOS pair's tail
* would have no headroom at the low end of its swing. The output supplies the
* XOR current and takes the feedback current while they are dumped, and the
* capacitor takes the steps at each switch edge. From 8 uA the follower sat
* 70 to 80 mV below vint, and the XOR steering node jumped by that much at
* every pulse.
XMo1    o_d      vint     o_t      vdd  sg13_lv_pmos w=8u    l=0.5u ng=2  $ 4 um fingers, about 0.45 mS in weak inversion
XMo2    vdump    vdump    o_t      vdd  sg13_lv_pmos w=8u    l=0.5u ng=2
XMo3    o_d      o_d      vss      vss  sg13_lv_nmos w=2u    l=1u
XMo4    vdump    o_d      vss      vss  sg13_lv_nmos w=2u    l=1u
XMo5    o_t      pbias    vdd      vdd  sg13_lv_pmos w=8u    l=2u ng=2    $ about 32 uA, so the 4 uA it sources moves vdump by under 10 mV
XCo     vdump    vss      cap_cmim w=20u l=20u                         $ 600 fF, phase margin and 1.5 mV a pulse

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
* Clocked on the rising edge of hk_clk. out_low falls when vint is below vref.
XMc1    tail     hk_clk   tail_en  vss  sg13_lv_nmos w=1u    l=0.13u   $ decides within a few hundred ps
XMc2    tail_en  enable   vss      vss  sg13_lv_nmos w=1u    l=0.13u
XMc3    node_p   vint     tail     vss  sg13_lv_nmos w=1u    l=0.26u   $ 2x min L, offset only shifts vint
XMc4    node_n   vref     tail     vss  sg13_lv_nmos w=1u    l=0.26u
XMc5    out_high out_low  node_p   vss  sg13_lv_nmos w=0.6u  l=0.13u
XMc6    out_low  out_high node_n   vss  sg13_lv_nmos w=0.6u  l=0.13u
XMc7    out_high out_low  vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMc8    out_low  out_high vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMc9    out_high hk_clk   vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMc10   out_low  hk_clk   vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMc11   node_p   hk_clk   vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMc12   node_n   hk_clk   vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
* The latch holds det for the whole hk_clk cycle. enable low forces det_b
* high, and with the comparator parked det falls.
XMl1    det      out_low  vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u   $ drives det and the feedback switch
XMl2    det      det_b    vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMl3    det      out_low  l1       vss  sg13_lv_nmos w=0.4u  l=0.13u
XMl4    l1       det_b    vss      vss  sg13_lv_nmos w=0.4u  l=0.13u
XMl5    det_b    out_high vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMl6    det_b    det      vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMl7    det_b    enable   vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMl8    det_b    out_high l2       vss  sg13_lv_nmos w=0.4u  l=0.13u
XMl9    l2       det      l3       vss  sg13_lv_nmos w=0.4u  l=0.13u
XMl10   l3       enable   vss      vss  sg13_lv_nmos w=0.4u  l=0.13u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_tb0   tapb0    vss  2.5f    $ metal1 12 um across both tree columns x 0.21
Cw_tb1   tapb1    vss  2.5f
Cw_tb2   tapb2    vss  2.5f
Cw_tb3   tapb3    vss  2.5f
Cw_tb4   tapb4    vss  2.5f
Cw_tb5   tapb5    vss  2.5f
Cw_tb6   tapb6    vss  2.5f
Cw_tb7   tapb7    vss  2.5f
Cw_tb8   tapb8    vss  2.5f
Cw_sw    swap     vss  7.5f    $ metal2 27 um down the swap column and 3 um to the gate x 0.25
Cw_swb   swap_b   vss  7.5f
Cw_na    node_a   vss  9.0f    $ metal2 spine 27 um and 5 um to the inverter x 0.25 = 8.0, nine stubs 0.1
Cw_nb    node_b   vss  9.0f
Cw_s0    sel0     vss  2.5f    $ metal1 12 um from the decoder to both trees x 0.21
Cw_s1    sel1     vss  2.5f
Cw_s2    sel2     vss  2.5f
Cw_s3    sel3     vss  2.5f
Cw_s4    sel4     vss  2.5f
Cw_s5    sel5     vss  2.5f
Cw_s6    sel6     vss  2.5f
Cw_s7    sel7     vss  2.5f
Cw_sb0   selb0    vss  2.5f
Cw_sb1   selb1    vss  2.5f
Cw_sb2   selb2    vss  2.5f
Cw_sb3   selb3    vss  2.5f
Cw_sb4   selb4    vss  2.5f
Cw_sb5   selb5    vss  2.5f
Cw_sb6   selb6    vss  2.5f
Cw_sb7   selb7    vss  2.5f
Cw_sel0  select0  vss  8.1f    $ metal2 27 um down the decoder and a 5 um pin run x 0.25
Cw_sel1  select1  vss  8.1f
Cw_sel2  select2  vss  8.1f
Cw_sbb0  sb0      vss  6.8f    $ metal2 27 um down the decoder x 0.25
Cw_sbb1  sb1      vss  6.8f
Cw_sbb2  sb2      vss  6.8f
Cw_en    enable   vss  8.0f    $ metal2 27 um along the tap gates and a 5 um pin run x 0.25
Cw_ea    edge_a   vss  1.7f    $ metal1 8 um to the XOR x 0.21
Cw_eb    edge_b   vss  1.7f
Cw_x     xor      vss  1.3f    $ metal1 6 um to the gate and the switches x 0.21
Cw_al    a_level  vss  1.3f
Cw_r     rise     vss  1.3f
Cw_rn    rise_n   vss  1.3f
Cw_vi    vint     vss  3.8f    $ metal2 15 um to the plate, comparator and follower x 0.25
Cw_vd    vdump    vss  2.5f    $ metal2 10 um x 0.25
Cw_vr    vref     vss  5.0f    $ metal2 20 um across the right part x 0.25
Cw_pb    pbias    vss  5.0f
Cw_hk    hk_clk   vss  2.5f    $ metal2 10 um from the pin to the comparator x 0.25
Cw_d     det      vss  2.1f    $ metal1 10 um to the feedback switch and the pin x 0.21
Cw_db    det_b    vss  2.1f

.ends spacing_detector
