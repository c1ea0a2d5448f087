* C2MOS master-slave flop, rising edge of cp. The data stages put the clocked devices next to the
* output and are driven straight from one another, so a 0-0 or 1-1 overlap of cp and cn can't let
* data run through both. The keepers hold every node for the 3.2 ns of the sub-rate flops at 125 C.
.subckt capture_flop d q s sb cp cn vdd vss wq=0.42

* MASTER
xm1 mpu d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ three times the nfet, or the rising edge lags by about 90 ps at tt
xm2 mb cp mpu vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ matched to xm1
xm3 mb cn mpd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest, keeps the data input light
xm4 mpd d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest, keeps the data input light
xm5 m mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives only the keeper gates
xm6 m mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives only the keeper gates
xm7 mku m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, never fights the data stage
xm8 mb cn mku vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, never fights the data stage
xm9 mb cp mkd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, never fights the data stage
xm10 mkd m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, never fights the data stage

* SLAVE
xm11 spu mb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ three times the nfet, or the rising edge lags by about 90 ps at tt
xm12 s cn spu vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ matched to xm11
xm13 s cp spd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few fF on s needs no more
xm14 spd mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few fF on s needs no more
xm15 sb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the keeper and the output stage
xm16 sb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives the keeper and the output stage
xm17 sku sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, never fights the data stage
xm18 s cp sku vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, never fights the data stage
xm19 s cn skd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, never fights the data stage
xm20 skd sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, never fights the data stage

* OUTPUT
xm21 q sb vdd vdd sky130_fd_pr__pfet_01v8 w={2*wq} l=0.15 nf=1 ad={0.58*wq} as={0.58*wq} pd={2*(2*wq+0.29)} ps={2*(2*wq+0.29)} $ twice the nfet for even edges
xm22 q sb vss vss sky130_fd_pr__nfet_01v8 w={wq} l=0.15 nf=1 ad={0.29*wq} as={0.29*wq} pd={2*(wq+0.29)} ps={2*(wq+0.29)} $ wq from the load, 0.42 inside the cell and 1 for 20 fF

.ends capture_flop

.subckt capture_clock clk ck ckb c8n clk8 vdd vss

* CLOCK BUFFER
xmc1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.87 pd=3.58 ps=7.16 $ about 7 fF on the clk pin
xmc2 ckb clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ about 7 fF on the clk pin
xmc3 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.87 pd=3.58 ps=7.16 $ ck sets the hold time of the full-rate flops
xmc4 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ ck sets the hold time of the full-rate flops

* DIVIDER
* A four-stage Johnson counter, so each loop has at most one gate between flops. A binary
* counter's carry into its top bit took more than the 800 ps at ss_hot. The gate on the input of j1 makes
* the counter self-correcting: j1 <= j0 and (j1 or not j3) leaves the eight counting states as they
* are and brings each of the other eight into them within five clocks.
xj0 j3n j0q j0 j0n ckb ck vdd vss capture_flop
xj1 j1d j1q j1 j1n ckb ck vdd vss capture_flop
xj2 j1 j2q j2 j2n ckb ck vdd vss capture_flop
xj3 j2 j3q j3 j3n ckb ck vdd vss capture_flop

* j1d = not ((j1n and j3) or j0n)
xmr1 ru j1n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ series pair, three times the nfet
xmr2 ru j3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ series pair, three times the nfet
xmr3 j1d j0n ru vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ series pair, three times the nfet
xmr4 j1d j1n rd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, twice the single nfet
xmr5 rd j3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, twice the single nfet
xmr6 j1d j0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest, light on the storage node

* CLK8 BUFFER
* The divider moves on the clk fall, and the sub-rate flops must take the full-rate flops in the
* middle of their 800 ps, about one full-rate clock-to-output after that fall. So clk8 is buffered
* straight from the storage node of j3.
xmd1 c8n j3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the clk8 stage and the sub-rate flops
xmd2 c8n j3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the clk8 stage and the sub-rate flops
xmd3 clk8 c8n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 20 fF outside and the sub-rate flops
xmd4 clk8 c8n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 20 fF outside and the sub-rate flops
.ends capture_clock

.subckt capture dout eout clk level1 level2 level3 level4 level5 level6 dk dkm1 ek clk8
+ levelq1 levelq2 levelq3 levelq4 levelq5 levelq6 vdd vss

* CLOCKS
xclock clk ck ckb c8n clk8 vdd vss capture_clock

* FULL-RATE FLOPS
xfd dout fd fds fdsb ck ckb vdd vss capture_flop
xfe eout fe fes fesb ck ckb vdd vss capture_flop
xfp fd fp fps fpsb ck ckb vdd vss capture_flop

* SUB-RATE FLOPS
* They take the full-rate flops on the falling edge of clk8, and the logic samples on its rising edge.
* clk8 falls about 100 ps after the middle of the full-rate outputs' stable time, so two inverters
* delay each input by about as much.
xmg1 fdn fd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ smallest stage, the delay is wanted
xmg2 fdn fd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest stage, the delay is wanted
xmg3 fdg fdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ smallest stage, the delay is wanted
xmg4 fdg fdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest stage, the delay is wanted
xmg5 fpn fp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ smallest stage, the delay is wanted
xmg6 fpn fp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest stage, the delay is wanted
xmg7 fpg fpn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ smallest stage, the delay is wanted
xmg8 fpg fpn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest stage, the delay is wanted
xmg9 fen fe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ smallest stage, the delay is wanted
xmg10 fen fe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest stage, the delay is wanted
xmg11 feg fen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ smallest stage, the delay is wanted
xmg12 feg fen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest stage, the delay is wanted
xgd fdg dk gds gdsb c8n clk8 vdd vss capture_flop wq=1
xgp fpg dkm1 gps gpsb c8n clk8 vdd vss capture_flop wq=1
xge feg ek ges gesb c8n clk8 vdd vss capture_flop wq=1

* LEVEL REGISTER
* The logic moves the level about 1 ns after the clk8 rise. Taking it on the clk8 fall gives the
* DAC about 4.7 ns to settle, the 31 to 32 carry included, before an e(k) that the logic uses.
* Its clock is buffered off clk8, so the sub-rate flops' clock keeps its load and timing.
xmlc1 lcp clk8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light on clk8
xmlc2 lcp clk8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light on clk8
xmlc3 lcn lcp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.24 as=0.49 pd=2.26 ps=4.52 $ six flop clocks
xmlc4 lcn lcp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ six flop clocks
xl1 level1 levelq1 l1s l1sb lcp lcn vdd vss capture_flop
xl2 level2 levelq2 l2s l2sb lcp lcn vdd vss capture_flop
xl3 level3 levelq3 l3s l3sb lcp lcn vdd vss capture_flop
xl4 level4 levelq4 l4s l4sb lcp lcn vdd vss capture_flop
xl5 level5 levelq5 l5s l5sb lcp lcn vdd vss capture_flop
xl6 level6 levelq6 l6s l6sb lcp lcn vdd vss capture_flop

.ends capture
