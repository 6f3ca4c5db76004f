* made by tansel size trimdac --bits 6 --range 0.3

.subckt trimdac vdd vss codep[5] codep[4] codep[3] codep[2] codep[1] codep[0] coden[5] coden[4] coden[3] coden[2] coden[1] coden[0] vtunep vtunen

* string of 64 unit resistors, tap k the output of code k
xru0 tap1 tap0 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru1 tap2 tap1 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru2 tap3 tap2 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru3 tap4 tap3 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru4 tap5 tap4 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru5 tap6 tap5 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru6 tap7 tap6 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru7 tap8 tap7 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru8 tap9 tap8 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru9 tap10 tap9 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru10 tap11 tap10 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru11 tap12 tap11 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru12 tap13 tap12 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru13 tap14 tap13 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru14 tap15 tap14 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru15 tap16 tap15 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru16 tap17 tap16 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru17 tap18 tap17 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru18 tap19 tap18 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru19 tap20 tap19 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru20 tap21 tap20 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru21 tap22 tap21 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru22 tap23 tap22 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru23 tap24 tap23 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru24 tap25 tap24 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru25 tap26 tap25 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru26 tap27 tap26 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru27 tap28 tap27 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru28 tap29 tap28 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru29 tap30 tap29 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru30 tap31 tap30 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru31 tap32 tap31 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru32 tap33 tap32 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru33 tap34 tap33 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru34 tap35 tap34 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru35 tap36 tap35 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru36 tap37 tap36 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru37 tap38 tap37 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru38 tap39 tap38 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru39 tap40 tap39 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru40 tap41 tap40 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru41 tap42 tap41 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru42 tap43 tap42 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru43 tap44 tap43 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru44 tap45 tap44 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru45 tap46 tap45 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru46 tap47 tap46 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru47 tap48 tap47 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru48 tap49 tap48 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru49 tap50 tap49 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru50 tap51 tap50 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru51 tap52 tap51 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru52 tap53 tap52 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru53 tap54 tap53 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru54 tap55 tap54 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru55 tap56 tap55 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru56 tap57 tap56 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru57 tap58 tap57 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru58 tap59 tap58 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru59 tap60 tap59 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru60 tap61 tap60 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru61 tap62 tap61 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru62 tap63 tap62 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3
xru63 top tap63 vss sky130_fd_pr__res_xhigh_po_1p41 l=3.3

* end resistors, equal so that the span is centred on vdd/2 and follows vdd
xrtop vdd top vss sky130_fd_pr__res_xhigh_po_1p41 l=1062.9
xrbot tap0 vss vss sky130_fd_pr__res_xhigh_po_1p41 l=1062.9

* code complements, one inverter a bit
xip5n pbar5 codep[5] vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xip5p pbar5 codep[5] vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xip4n pbar4 codep[4] vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xip4p pbar4 codep[4] vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xip3n pbar3 codep[3] vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xip3p pbar3 codep[3] vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xip2n pbar2 codep[2] vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xip2p pbar2 codep[2] vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xip1n pbar1 codep[1] vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xip1p pbar1 codep[1] vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xip0n pbar0 codep[0] vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xip0p pbar0 codep[0] vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xin5n nbar5 coden[5] vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xin5p nbar5 coden[5] vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xin4n nbar4 coden[4] vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xin4p nbar4 coden[4] vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xin3n nbar3 coden[3] vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xin3p nbar3 coden[3] vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xin2n nbar2 coden[2] vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xin2p nbar2 coden[2] vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xin1n nbar1 coden[1] vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xin1p nbar1 coden[1] vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xin0n nbar0 coden[0] vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xin0p nbar0 coden[0] vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5

* tree of vtunep, one level a bit, the MSB at the output
xp0_0n tap0 pbar0 p1_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_0p tap0 codep[0] p1_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_1n tap1 codep[0] p1_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_1p tap1 pbar0 p1_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_2n tap2 pbar0 p1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_2p tap2 codep[0] p1_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_3n tap3 codep[0] p1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_3p tap3 pbar0 p1_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_4n tap4 pbar0 p1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_4p tap4 codep[0] p1_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_5n tap5 codep[0] p1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_5p tap5 pbar0 p1_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_6n tap6 pbar0 p1_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_6p tap6 codep[0] p1_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_7n tap7 codep[0] p1_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_7p tap7 pbar0 p1_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_8n tap8 pbar0 p1_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_8p tap8 codep[0] p1_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_9n tap9 codep[0] p1_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_9p tap9 pbar0 p1_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_10n tap10 pbar0 p1_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_10p tap10 codep[0] p1_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_11n tap11 codep[0] p1_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_11p tap11 pbar0 p1_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_12n tap12 pbar0 p1_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_12p tap12 codep[0] p1_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_13n tap13 codep[0] p1_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_13p tap13 pbar0 p1_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_14n tap14 pbar0 p1_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_14p tap14 codep[0] p1_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_15n tap15 codep[0] p1_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_15p tap15 pbar0 p1_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_16n tap16 pbar0 p1_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_16p tap16 codep[0] p1_8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_17n tap17 codep[0] p1_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_17p tap17 pbar0 p1_8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_18n tap18 pbar0 p1_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_18p tap18 codep[0] p1_9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_19n tap19 codep[0] p1_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_19p tap19 pbar0 p1_9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_20n tap20 pbar0 p1_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_20p tap20 codep[0] p1_10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_21n tap21 codep[0] p1_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_21p tap21 pbar0 p1_10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_22n tap22 pbar0 p1_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_22p tap22 codep[0] p1_11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_23n tap23 codep[0] p1_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_23p tap23 pbar0 p1_11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_24n tap24 pbar0 p1_12 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_24p tap24 codep[0] p1_12 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_25n tap25 codep[0] p1_12 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_25p tap25 pbar0 p1_12 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_26n tap26 pbar0 p1_13 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_26p tap26 codep[0] p1_13 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_27n tap27 codep[0] p1_13 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_27p tap27 pbar0 p1_13 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_28n tap28 pbar0 p1_14 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_28p tap28 codep[0] p1_14 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_29n tap29 codep[0] p1_14 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_29p tap29 pbar0 p1_14 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_30n tap30 pbar0 p1_15 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_30p tap30 codep[0] p1_15 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_31n tap31 codep[0] p1_15 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_31p tap31 pbar0 p1_15 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_32n tap32 pbar0 p1_16 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_32p tap32 codep[0] p1_16 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_33n tap33 codep[0] p1_16 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_33p tap33 pbar0 p1_16 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_34n tap34 pbar0 p1_17 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_34p tap34 codep[0] p1_17 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_35n tap35 codep[0] p1_17 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_35p tap35 pbar0 p1_17 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_36n tap36 pbar0 p1_18 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_36p tap36 codep[0] p1_18 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_37n tap37 codep[0] p1_18 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_37p tap37 pbar0 p1_18 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_38n tap38 pbar0 p1_19 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_38p tap38 codep[0] p1_19 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_39n tap39 codep[0] p1_19 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_39p tap39 pbar0 p1_19 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_40n tap40 pbar0 p1_20 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_40p tap40 codep[0] p1_20 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_41n tap41 codep[0] p1_20 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_41p tap41 pbar0 p1_20 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_42n tap42 pbar0 p1_21 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_42p tap42 codep[0] p1_21 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_43n tap43 codep[0] p1_21 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_43p tap43 pbar0 p1_21 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_44n tap44 pbar0 p1_22 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_44p tap44 codep[0] p1_22 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_45n tap45 codep[0] p1_22 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_45p tap45 pbar0 p1_22 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_46n tap46 pbar0 p1_23 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_46p tap46 codep[0] p1_23 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_47n tap47 codep[0] p1_23 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_47p tap47 pbar0 p1_23 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_48n tap48 pbar0 p1_24 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_48p tap48 codep[0] p1_24 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_49n tap49 codep[0] p1_24 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_49p tap49 pbar0 p1_24 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_50n tap50 pbar0 p1_25 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_50p tap50 codep[0] p1_25 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_51n tap51 codep[0] p1_25 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_51p tap51 pbar0 p1_25 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_52n tap52 pbar0 p1_26 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_52p tap52 codep[0] p1_26 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_53n tap53 codep[0] p1_26 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_53p tap53 pbar0 p1_26 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_54n tap54 pbar0 p1_27 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_54p tap54 codep[0] p1_27 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_55n tap55 codep[0] p1_27 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_55p tap55 pbar0 p1_27 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_56n tap56 pbar0 p1_28 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_56p tap56 codep[0] p1_28 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_57n tap57 codep[0] p1_28 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_57p tap57 pbar0 p1_28 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_58n tap58 pbar0 p1_29 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_58p tap58 codep[0] p1_29 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_59n tap59 codep[0] p1_29 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_59p tap59 pbar0 p1_29 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_60n tap60 pbar0 p1_30 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_60p tap60 codep[0] p1_30 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_61n tap61 codep[0] p1_30 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_61p tap61 pbar0 p1_30 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_62n tap62 pbar0 p1_31 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_62p tap62 codep[0] p1_31 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp0_63n tap63 codep[0] p1_31 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp0_63p tap63 pbar0 p1_31 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_0n p1_0 pbar1 p2_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_0p p1_0 codep[1] p2_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_1n p1_1 codep[1] p2_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_1p p1_1 pbar1 p2_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_2n p1_2 pbar1 p2_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_2p p1_2 codep[1] p2_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_3n p1_3 codep[1] p2_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_3p p1_3 pbar1 p2_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_4n p1_4 pbar1 p2_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_4p p1_4 codep[1] p2_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_5n p1_5 codep[1] p2_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_5p p1_5 pbar1 p2_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_6n p1_6 pbar1 p2_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_6p p1_6 codep[1] p2_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_7n p1_7 codep[1] p2_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_7p p1_7 pbar1 p2_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_8n p1_8 pbar1 p2_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_8p p1_8 codep[1] p2_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_9n p1_9 codep[1] p2_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_9p p1_9 pbar1 p2_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_10n p1_10 pbar1 p2_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_10p p1_10 codep[1] p2_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_11n p1_11 codep[1] p2_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_11p p1_11 pbar1 p2_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_12n p1_12 pbar1 p2_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_12p p1_12 codep[1] p2_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_13n p1_13 codep[1] p2_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_13p p1_13 pbar1 p2_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_14n p1_14 pbar1 p2_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_14p p1_14 codep[1] p2_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_15n p1_15 codep[1] p2_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_15p p1_15 pbar1 p2_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_16n p1_16 pbar1 p2_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_16p p1_16 codep[1] p2_8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_17n p1_17 codep[1] p2_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_17p p1_17 pbar1 p2_8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_18n p1_18 pbar1 p2_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_18p p1_18 codep[1] p2_9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_19n p1_19 codep[1] p2_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_19p p1_19 pbar1 p2_9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_20n p1_20 pbar1 p2_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_20p p1_20 codep[1] p2_10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_21n p1_21 codep[1] p2_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_21p p1_21 pbar1 p2_10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_22n p1_22 pbar1 p2_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_22p p1_22 codep[1] p2_11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_23n p1_23 codep[1] p2_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_23p p1_23 pbar1 p2_11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_24n p1_24 pbar1 p2_12 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_24p p1_24 codep[1] p2_12 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_25n p1_25 codep[1] p2_12 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_25p p1_25 pbar1 p2_12 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_26n p1_26 pbar1 p2_13 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_26p p1_26 codep[1] p2_13 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_27n p1_27 codep[1] p2_13 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_27p p1_27 pbar1 p2_13 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_28n p1_28 pbar1 p2_14 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_28p p1_28 codep[1] p2_14 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_29n p1_29 codep[1] p2_14 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_29p p1_29 pbar1 p2_14 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_30n p1_30 pbar1 p2_15 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_30p p1_30 codep[1] p2_15 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp1_31n p1_31 codep[1] p2_15 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp1_31p p1_31 pbar1 p2_15 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp2_0n p2_0 pbar2 p3_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp2_0p p2_0 codep[2] p3_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp2_1n p2_1 codep[2] p3_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp2_1p p2_1 pbar2 p3_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp2_2n p2_2 pbar2 p3_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp2_2p p2_2 codep[2] p3_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp2_3n p2_3 codep[2] p3_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp2_3p p2_3 pbar2 p3_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp2_4n p2_4 pbar2 p3_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp2_4p p2_4 codep[2] p3_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp2_5n p2_5 codep[2] p3_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp2_5p p2_5 pbar2 p3_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp2_6n p2_6 pbar2 p3_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp2_6p p2_6 codep[2] p3_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp2_7n p2_7 codep[2] p3_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp2_7p p2_7 pbar2 p3_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp2_8n p2_8 pbar2 p3_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp2_8p p2_8 codep[2] p3_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp2_9n p2_9 codep[2] p3_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp2_9p p2_9 pbar2 p3_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp2_10n p2_10 pbar2 p3_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp2_10p p2_10 codep[2] p3_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp2_11n p2_11 codep[2] p3_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp2_11p p2_11 pbar2 p3_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp2_12n p2_12 pbar2 p3_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp2_12p p2_12 codep[2] p3_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp2_13n p2_13 codep[2] p3_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp2_13p p2_13 pbar2 p3_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp2_14n p2_14 pbar2 p3_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp2_14p p2_14 codep[2] p3_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp2_15n p2_15 codep[2] p3_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp2_15p p2_15 pbar2 p3_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp3_0n p3_0 pbar3 p4_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp3_0p p3_0 codep[3] p4_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp3_1n p3_1 codep[3] p4_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp3_1p p3_1 pbar3 p4_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp3_2n p3_2 pbar3 p4_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp3_2p p3_2 codep[3] p4_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp3_3n p3_3 codep[3] p4_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp3_3p p3_3 pbar3 p4_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp3_4n p3_4 pbar3 p4_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp3_4p p3_4 codep[3] p4_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp3_5n p3_5 codep[3] p4_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp3_5p p3_5 pbar3 p4_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp3_6n p3_6 pbar3 p4_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp3_6p p3_6 codep[3] p4_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp3_7n p3_7 codep[3] p4_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp3_7p p3_7 pbar3 p4_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp4_0n p4_0 pbar4 p5_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp4_0p p4_0 codep[4] p5_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp4_1n p4_1 codep[4] p5_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp4_1p p4_1 pbar4 p5_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp4_2n p4_2 pbar4 p5_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp4_2p p4_2 codep[4] p5_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp4_3n p4_3 codep[4] p5_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp4_3p p4_3 pbar4 p5_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp5_0n p5_0 pbar5 vtunep vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp5_0p p5_0 codep[5] vtunep vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xp5_1n p5_1 codep[5] vtunep vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp5_1p p5_1 pbar5 vtunep vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5

* tree of vtunen, one level a bit, the MSB at the output
xn0_0n tap0 nbar0 n1_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_0p tap0 coden[0] n1_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_1n tap1 coden[0] n1_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_1p tap1 nbar0 n1_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_2n tap2 nbar0 n1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_2p tap2 coden[0] n1_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_3n tap3 coden[0] n1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_3p tap3 nbar0 n1_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_4n tap4 nbar0 n1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_4p tap4 coden[0] n1_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_5n tap5 coden[0] n1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_5p tap5 nbar0 n1_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_6n tap6 nbar0 n1_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_6p tap6 coden[0] n1_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_7n tap7 coden[0] n1_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_7p tap7 nbar0 n1_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_8n tap8 nbar0 n1_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_8p tap8 coden[0] n1_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_9n tap9 coden[0] n1_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_9p tap9 nbar0 n1_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_10n tap10 nbar0 n1_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_10p tap10 coden[0] n1_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_11n tap11 coden[0] n1_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_11p tap11 nbar0 n1_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_12n tap12 nbar0 n1_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_12p tap12 coden[0] n1_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_13n tap13 coden[0] n1_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_13p tap13 nbar0 n1_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_14n tap14 nbar0 n1_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_14p tap14 coden[0] n1_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_15n tap15 coden[0] n1_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_15p tap15 nbar0 n1_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_16n tap16 nbar0 n1_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_16p tap16 coden[0] n1_8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_17n tap17 coden[0] n1_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_17p tap17 nbar0 n1_8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_18n tap18 nbar0 n1_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_18p tap18 coden[0] n1_9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_19n tap19 coden[0] n1_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_19p tap19 nbar0 n1_9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_20n tap20 nbar0 n1_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_20p tap20 coden[0] n1_10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_21n tap21 coden[0] n1_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_21p tap21 nbar0 n1_10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_22n tap22 nbar0 n1_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_22p tap22 coden[0] n1_11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_23n tap23 coden[0] n1_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_23p tap23 nbar0 n1_11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_24n tap24 nbar0 n1_12 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_24p tap24 coden[0] n1_12 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_25n tap25 coden[0] n1_12 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_25p tap25 nbar0 n1_12 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_26n tap26 nbar0 n1_13 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_26p tap26 coden[0] n1_13 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_27n tap27 coden[0] n1_13 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_27p tap27 nbar0 n1_13 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_28n tap28 nbar0 n1_14 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_28p tap28 coden[0] n1_14 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_29n tap29 coden[0] n1_14 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_29p tap29 nbar0 n1_14 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_30n tap30 nbar0 n1_15 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_30p tap30 coden[0] n1_15 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_31n tap31 coden[0] n1_15 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_31p tap31 nbar0 n1_15 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_32n tap32 nbar0 n1_16 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_32p tap32 coden[0] n1_16 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_33n tap33 coden[0] n1_16 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_33p tap33 nbar0 n1_16 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_34n tap34 nbar0 n1_17 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_34p tap34 coden[0] n1_17 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_35n tap35 coden[0] n1_17 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_35p tap35 nbar0 n1_17 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_36n tap36 nbar0 n1_18 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_36p tap36 coden[0] n1_18 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_37n tap37 coden[0] n1_18 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_37p tap37 nbar0 n1_18 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_38n tap38 nbar0 n1_19 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_38p tap38 coden[0] n1_19 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_39n tap39 coden[0] n1_19 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_39p tap39 nbar0 n1_19 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_40n tap40 nbar0 n1_20 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_40p tap40 coden[0] n1_20 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_41n tap41 coden[0] n1_20 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_41p tap41 nbar0 n1_20 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_42n tap42 nbar0 n1_21 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_42p tap42 coden[0] n1_21 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_43n tap43 coden[0] n1_21 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_43p tap43 nbar0 n1_21 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_44n tap44 nbar0 n1_22 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_44p tap44 coden[0] n1_22 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_45n tap45 coden[0] n1_22 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_45p tap45 nbar0 n1_22 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_46n tap46 nbar0 n1_23 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_46p tap46 coden[0] n1_23 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_47n tap47 coden[0] n1_23 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_47p tap47 nbar0 n1_23 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_48n tap48 nbar0 n1_24 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_48p tap48 coden[0] n1_24 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_49n tap49 coden[0] n1_24 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_49p tap49 nbar0 n1_24 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_50n tap50 nbar0 n1_25 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_50p tap50 coden[0] n1_25 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_51n tap51 coden[0] n1_25 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_51p tap51 nbar0 n1_25 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_52n tap52 nbar0 n1_26 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_52p tap52 coden[0] n1_26 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_53n tap53 coden[0] n1_26 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_53p tap53 nbar0 n1_26 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_54n tap54 nbar0 n1_27 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_54p tap54 coden[0] n1_27 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_55n tap55 coden[0] n1_27 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_55p tap55 nbar0 n1_27 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_56n tap56 nbar0 n1_28 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_56p tap56 coden[0] n1_28 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_57n tap57 coden[0] n1_28 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_57p tap57 nbar0 n1_28 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_58n tap58 nbar0 n1_29 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_58p tap58 coden[0] n1_29 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_59n tap59 coden[0] n1_29 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_59p tap59 nbar0 n1_29 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_60n tap60 nbar0 n1_30 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_60p tap60 coden[0] n1_30 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_61n tap61 coden[0] n1_30 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_61p tap61 nbar0 n1_30 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_62n tap62 nbar0 n1_31 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_62p tap62 coden[0] n1_31 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn0_63n tap63 coden[0] n1_31 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn0_63p tap63 nbar0 n1_31 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_0n n1_0 nbar1 n2_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_0p n1_0 coden[1] n2_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_1n n1_1 coden[1] n2_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_1p n1_1 nbar1 n2_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_2n n1_2 nbar1 n2_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_2p n1_2 coden[1] n2_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_3n n1_3 coden[1] n2_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_3p n1_3 nbar1 n2_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_4n n1_4 nbar1 n2_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_4p n1_4 coden[1] n2_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_5n n1_5 coden[1] n2_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_5p n1_5 nbar1 n2_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_6n n1_6 nbar1 n2_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_6p n1_6 coden[1] n2_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_7n n1_7 coden[1] n2_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_7p n1_7 nbar1 n2_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_8n n1_8 nbar1 n2_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_8p n1_8 coden[1] n2_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_9n n1_9 coden[1] n2_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_9p n1_9 nbar1 n2_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_10n n1_10 nbar1 n2_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_10p n1_10 coden[1] n2_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_11n n1_11 coden[1] n2_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_11p n1_11 nbar1 n2_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_12n n1_12 nbar1 n2_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_12p n1_12 coden[1] n2_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_13n n1_13 coden[1] n2_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_13p n1_13 nbar1 n2_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_14n n1_14 nbar1 n2_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_14p n1_14 coden[1] n2_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_15n n1_15 coden[1] n2_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_15p n1_15 nbar1 n2_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_16n n1_16 nbar1 n2_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_16p n1_16 coden[1] n2_8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_17n n1_17 coden[1] n2_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_17p n1_17 nbar1 n2_8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_18n n1_18 nbar1 n2_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_18p n1_18 coden[1] n2_9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_19n n1_19 coden[1] n2_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_19p n1_19 nbar1 n2_9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_20n n1_20 nbar1 n2_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_20p n1_20 coden[1] n2_10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_21n n1_21 coden[1] n2_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_21p n1_21 nbar1 n2_10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_22n n1_22 nbar1 n2_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_22p n1_22 coden[1] n2_11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_23n n1_23 coden[1] n2_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_23p n1_23 nbar1 n2_11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_24n n1_24 nbar1 n2_12 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_24p n1_24 coden[1] n2_12 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_25n n1_25 coden[1] n2_12 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_25p n1_25 nbar1 n2_12 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_26n n1_26 nbar1 n2_13 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_26p n1_26 coden[1] n2_13 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_27n n1_27 coden[1] n2_13 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_27p n1_27 nbar1 n2_13 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_28n n1_28 nbar1 n2_14 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_28p n1_28 coden[1] n2_14 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_29n n1_29 coden[1] n2_14 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_29p n1_29 nbar1 n2_14 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_30n n1_30 nbar1 n2_15 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_30p n1_30 coden[1] n2_15 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn1_31n n1_31 coden[1] n2_15 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn1_31p n1_31 nbar1 n2_15 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn2_0n n2_0 nbar2 n3_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn2_0p n2_0 coden[2] n3_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn2_1n n2_1 coden[2] n3_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn2_1p n2_1 nbar2 n3_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn2_2n n2_2 nbar2 n3_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn2_2p n2_2 coden[2] n3_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn2_3n n2_3 coden[2] n3_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn2_3p n2_3 nbar2 n3_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn2_4n n2_4 nbar2 n3_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn2_4p n2_4 coden[2] n3_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn2_5n n2_5 coden[2] n3_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn2_5p n2_5 nbar2 n3_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn2_6n n2_6 nbar2 n3_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn2_6p n2_6 coden[2] n3_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn2_7n n2_7 coden[2] n3_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn2_7p n2_7 nbar2 n3_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn2_8n n2_8 nbar2 n3_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn2_8p n2_8 coden[2] n3_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn2_9n n2_9 coden[2] n3_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn2_9p n2_9 nbar2 n3_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn2_10n n2_10 nbar2 n3_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn2_10p n2_10 coden[2] n3_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn2_11n n2_11 coden[2] n3_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn2_11p n2_11 nbar2 n3_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn2_12n n2_12 nbar2 n3_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn2_12p n2_12 coden[2] n3_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn2_13n n2_13 coden[2] n3_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn2_13p n2_13 nbar2 n3_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn2_14n n2_14 nbar2 n3_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn2_14p n2_14 coden[2] n3_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn2_15n n2_15 coden[2] n3_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn2_15p n2_15 nbar2 n3_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn3_0n n3_0 nbar3 n4_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn3_0p n3_0 coden[3] n4_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn3_1n n3_1 coden[3] n4_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn3_1p n3_1 nbar3 n4_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn3_2n n3_2 nbar3 n4_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn3_2p n3_2 coden[3] n4_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn3_3n n3_3 coden[3] n4_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn3_3p n3_3 nbar3 n4_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn3_4n n3_4 nbar3 n4_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn3_4p n3_4 coden[3] n4_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn3_5n n3_5 coden[3] n4_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn3_5p n3_5 nbar3 n4_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn3_6n n3_6 nbar3 n4_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn3_6p n3_6 coden[3] n4_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn3_7n n3_7 coden[3] n4_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn3_7p n3_7 nbar3 n4_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn4_0n n4_0 nbar4 n5_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn4_0p n4_0 coden[4] n5_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn4_1n n4_1 coden[4] n5_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn4_1p n4_1 nbar4 n5_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn4_2n n4_2 nbar4 n5_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn4_2p n4_2 coden[4] n5_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn4_3n n4_3 coden[4] n5_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn4_3p n4_3 nbar4 n5_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn5_0n n5_0 nbar5 vtunen vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn5_0p n5_0 coden[5] vtunen vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
xn5_1n n5_1 coden[5] vtunen vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xn5_1p n5_1 nbar5 vtunen vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
.ends
