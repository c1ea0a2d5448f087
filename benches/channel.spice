.subckt channel inp inn outp outn loss=1.0
* The instance parameter loss scales every skin branch: loss=0.54 gives 6 dB and loss=1.54 gives 14 dB at 625 MHz.

* SECTION VALUES
.param lsec=4n csec=1.6p  $ 50 ohm, 80 ps a section, cutoff near 4 GHz
.param rdc=0.3  $ 3.6 ohm a side in all
* Skin branches, each an R||L whose resistance takes over above its corner. The
* resistances grow as the corner to the power 0.75, so the loss rises smoothly like a trace's.
.param rskin1={7.63*loss} lskin1={rskin1/(6.2832*75meg)}
.param rskin2={12.8*loss} lskin2={rskin2/(6.2832*150meg)}
.param rskin3={21.6*loss} lskin3={rskin3/(6.2832*300meg)}
.param rskin4={36.3*loss} lskin4={rskin4/(6.2832*600meg)}
.param rskin5={61*loss} lskin5={rskin5/(6.2832*1.2g)}
.param rskin6={103*loss} lskin6={rskin6/(6.2832*2.4g)}

* POSITIVE SIDE
rdp1 inp pa1 {rdc}
rsp1 pa1 pb1 {rskin1}
lkp1 pa1 pb1 {lskin1}
lp1 pb1 p1 {lsec}
cp1 p1 0 {csec}
rdp2 p1 pa2 {rdc}
rsp2 pa2 pb2 {rskin2}
lkp2 pa2 pb2 {lskin2}
lp2 pb2 p2 {lsec}
cp2 p2 0 {csec}
rdp3 p2 pa3 {rdc}
rsp3 pa3 pb3 {rskin3}
lkp3 pa3 pb3 {lskin3}
lp3 pb3 p3 {lsec}
cp3 p3 0 {csec}
rdp4 p3 pa4 {rdc}
rsp4 pa4 pb4 {rskin4}
lkp4 pa4 pb4 {lskin4}
lp4 pb4 p4 {lsec}
cp4 p4 0 {csec}
rdp5 p4 pa5 {rdc}
rsp5 pa5 pb5 {rskin5}
lkp5 pa5 pb5 {lskin5}
lp5 pb5 p5 {lsec}
cp5 p5 0 {csec}
rdp6 p5 pa6 {rdc}
rsp6 pa6 pb6 {rskin6}
lkp6 pa6 pb6 {lskin6}
lp6 pb6 p6 {lsec}
cp6 p6 0 {csec}
rdp7 p6 pa7 {rdc}
rsp7 pa7 pb7 {rskin1}
lkp7 pa7 pb7 {lskin1}
lp7 pb7 p7 {lsec}
cp7 p7 0 {csec}
rdp8 p7 pa8 {rdc}
rsp8 pa8 pb8 {rskin2}
lkp8 pa8 pb8 {lskin2}
lp8 pb8 p8 {lsec}
cp8 p8 0 {csec}
rdp9 p8 pa9 {rdc}
rsp9 pa9 pb9 {rskin3}
lkp9 pa9 pb9 {lskin3}
lp9 pb9 p9 {lsec}
cp9 p9 0 {csec}
rdp10 p9 pa10 {rdc}
rsp10 pa10 pb10 {rskin4}
lkp10 pa10 pb10 {lskin4}
lp10 pb10 p10 {lsec}
cp10 p10 0 {csec}
rdp11 p10 pa11 {rdc}
rsp11 pa11 pb11 {rskin5}
lkp11 pa11 pb11 {lskin5}
lp11 pb11 p11 {lsec}
cp11 p11 0 {csec}
rdp12 p11 pa12 {rdc}
rsp12 pa12 pb12 {rskin6}
lkp12 pa12 pb12 {lskin6}
lp12 pb12 outp {lsec}
cp12 outp 0 {csec}

* NEGATIVE SIDE
rdn1 inn na1 {rdc}
rsn1 na1 nb1 {rskin1}
lkn1 na1 nb1 {lskin1}
ln1 nb1 n1 {lsec}
cn1 n1 0 {csec}
rdn2 n1 na2 {rdc}
rsn2 na2 nb2 {rskin2}
lkn2 na2 nb2 {lskin2}
ln2 nb2 n2 {lsec}
cn2 n2 0 {csec}
rdn3 n2 na3 {rdc}
rsn3 na3 nb3 {rskin3}
lkn3 na3 nb3 {lskin3}
ln3 nb3 n3 {lsec}
cn3 n3 0 {csec}
rdn4 n3 na4 {rdc}
rsn4 na4 nb4 {rskin4}
lkn4 na4 nb4 {lskin4}
ln4 nb4 n4 {lsec}
cn4 n4 0 {csec}
rdn5 n4 na5 {rdc}
rsn5 na5 nb5 {rskin5}
lkn5 na5 nb5 {lskin5}
ln5 nb5 n5 {lsec}
cn5 n5 0 {csec}
rdn6 n5 na6 {rdc}
rsn6 na6 nb6 {rskin6}
lkn6 na6 nb6 {lskin6}
ln6 nb6 n6 {lsec}
cn6 n6 0 {csec}
rdn7 n6 na7 {rdc}
rsn7 na7 nb7 {rskin1}
lkn7 na7 nb7 {lskin1}
ln7 nb7 n7 {lsec}
cn7 n7 0 {csec}
rdn8 n7 na8 {rdc}
rsn8 na8 nb8 {rskin2}
lkn8 na8 nb8 {lskin2}
ln8 nb8 n8 {lsec}
cn8 n8 0 {csec}
rdn9 n8 na9 {rdc}
rsn9 na9 nb9 {rskin3}
lkn9 na9 nb9 {lskin3}
ln9 nb9 n9 {lsec}
cn9 n9 0 {csec}
rdn10 n9 na10 {rdc}
rsn10 na10 nb10 {rskin4}
lkn10 na10 nb10 {lskin4}
ln10 nb10 n10 {lsec}
cn10 n10 0 {csec}
rdn11 n10 na11 {rdc}
rsn11 na11 nb11 {rskin5}
lkn11 na11 nb11 {lskin5}
ln11 nb11 n11 {lsec}
cn11 n11 0 {csec}
rdn12 n11 na12 {rdc}
rsn12 na12 nb12 {rskin6}
lkn12 na12 nb12 {lskin6}
ln12 nb12 outn {lsec}
cn12 outn 0 {csec}

.ends channel
