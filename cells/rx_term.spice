.subckt rx_term inp inn outp outn vdd vss

* TERMINATION
* Six 300 ohm segments in parallel per side keep the contact heads a small share of 50 ohm.
xrtp1 inp vtt vss sky130_fd_pr__res_high_po w=5.73 l=4.0  $ one sixth of 50 ohm
xrtp2 inp vtt vss sky130_fd_pr__res_high_po w=5.73 l=4.0  $ one sixth of 50 ohm
xrtp3 inp vtt vss sky130_fd_pr__res_high_po w=5.73 l=4.0  $ one sixth of 50 ohm
xrtp4 inp vtt vss sky130_fd_pr__res_high_po w=5.73 l=4.0  $ one sixth of 50 ohm
xrtp5 inp vtt vss sky130_fd_pr__res_high_po w=5.73 l=4.0  $ one sixth of 50 ohm
xrtp6 inp vtt vss sky130_fd_pr__res_high_po w=5.73 l=4.0  $ one sixth of 50 ohm
xrtn1 inn vtt vss sky130_fd_pr__res_high_po w=5.73 l=4.0  $ one sixth of 50 ohm
xrtn2 inn vtt vss sky130_fd_pr__res_high_po w=5.73 l=4.0  $ one sixth of 50 ohm
xrtn3 inn vtt vss sky130_fd_pr__res_high_po w=5.73 l=4.0  $ one sixth of 50 ohm
xrtn4 inn vtt vss sky130_fd_pr__res_high_po w=5.73 l=4.0  $ one sixth of 50 ohm
xrtn5 inn vtt vss sky130_fd_pr__res_high_po w=5.73 l=4.0  $ one sixth of 50 ohm
xrtn6 inn vtt vss sky130_fd_pr__res_high_po w=5.73 l=4.0  $ one sixth of 50 ohm

* CENTER TAP
xcvtt1 vtt vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ with xcvtt2 2.5 pF, 2.2 pF at cap low
xcvtt2 vtt vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ second half of the tap decoupling
xrvtt1 vdd vtt vss sky130_fd_pr__res_high_po w=0.35 l=40  $ 40 kohm, a weak pull to mid-supply
xrvtt2 vtt vss vss sky130_fd_pr__res_high_po w=0.35 l=40  $ 40 kohm, lower half of the pull

* COUPLING
* Terminal c1 is the met3 bottom plate, which has the larger capacitance to substrate, so it
* goes on the pad side that the 25 ohm source and termination drive. The capm top plate (c0)
* faces the high-impedance gate node.
xccp1 outp inp sky130_fd_pr__cap_mim_m3_1 w=26 l=26  $ 1.35 pF, a third of 4 pF within the 30 um limit
xccp2 outp inp sky130_fd_pr__cap_mim_m3_1 w=26 l=26  $ 1.35 pF, a third of 4 pF within the 30 um limit
xccp3 outp inp sky130_fd_pr__cap_mim_m3_1 w=26 l=26  $ 1.35 pF, a third of 4 pF within the 30 um limit
xccn1 outn inn sky130_fd_pr__cap_mim_m3_1 w=26 l=26  $ 1.35 pF, a third of 4 pF within the 30 um limit
xccn2 outn inn sky130_fd_pr__cap_mim_m3_1 w=26 l=26  $ 1.35 pF, a third of 4 pF within the 30 um limit
xccn3 outn inn sky130_fd_pr__cap_mim_m3_1 w=26 l=26  $ 1.35 pF, a third of 4 pF within the 30 um limit

* INPUT BIAS
xrbp outp vcm vss sky130_fd_pr__res_high_po w=0.35 l=97  $ 100 kohm, 0.4 MHz corner with 4 pF
xrbn outn vcm vss sky130_fd_pr__res_high_po w=0.35 l=97  $ 100 kohm, 0.4 MHz corner with 4 pF

* COMMON-MODE DIVIDER
* Eight unit resistors above vcm and twelve below give 0.6 vdd at 15 uA. The higher common
* mode keeps the equalizer tail out of triode at ss_cold.
xrd1 vdd d1 vss sky130_fd_pr__res_high_po w=0.69 l=11.6  $ 6 kohm units, one size for a matched ratio
xrd2 d1 d2 vss sky130_fd_pr__res_high_po w=0.69 l=11.6
xrd3 d2 d3 vss sky130_fd_pr__res_high_po w=0.69 l=11.6
xrd4 d3 d4 vss sky130_fd_pr__res_high_po w=0.69 l=11.6
xrd5 d4 d5 vss sky130_fd_pr__res_high_po w=0.69 l=11.6
xrd6 d5 d6 vss sky130_fd_pr__res_high_po w=0.69 l=11.6
xrd7 d6 d7 vss sky130_fd_pr__res_high_po w=0.69 l=11.6
xrd8 d7 vcm vss sky130_fd_pr__res_high_po w=0.69 l=11.6
xrd9 vcm d9 vss sky130_fd_pr__res_high_po w=0.69 l=11.6
xrd10 d9 d10 vss sky130_fd_pr__res_high_po w=0.69 l=11.6
xrd11 d10 d11 vss sky130_fd_pr__res_high_po w=0.69 l=11.6
xrd12 d11 d12 vss sky130_fd_pr__res_high_po w=0.69 l=11.6
xrd13 d12 d13 vss sky130_fd_pr__res_high_po w=0.69 l=11.6
xrd14 d13 d14 vss sky130_fd_pr__res_high_po w=0.69 l=11.6
xrd15 d14 d15 vss sky130_fd_pr__res_high_po w=0.69 l=11.6
xrd16 d15 d16 vss sky130_fd_pr__res_high_po w=0.69 l=11.6
xrd17 d16 d17 vss sky130_fd_pr__res_high_po w=0.69 l=11.6
xrd18 d17 d18 vss sky130_fd_pr__res_high_po w=0.69 l=11.6
xrd19 d18 d19 vss sky130_fd_pr__res_high_po w=0.69 l=11.6
xrd20 d19 vss vss sky130_fd_pr__res_high_po w=0.69 l=11.6
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF, filters the 30 kohm divider node

.ends rx_term
