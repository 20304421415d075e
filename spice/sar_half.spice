* chusplit one half: sampling switch, DAC core, driver logic, decoupling, comparator
* Decks include this file. It does not include the cells, which signoff supplies.
.subckt sar_half vinp vinn vref vdd vss clk track cmp_en hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7
+ hi8 hi9 hi10 hi11 hi12 hi13 hi14 hi15 hi16 hi17 hi18 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
+ lo8 lo9 lo10 lo11 lo12 lo13 lo14 lo15 lo16 lo17 lo18 dp dn

* sampling-switch timing and the top-plate gate booster; vcmt is vref
xtiming vinp vinn track in_on in_off wellp welln top_on top_off en vdd vss sample_timing
xboost top_on top_off vref top_gate vdd vss top_boost

* capacitor arrays with their input gates, top-plate gates and driver output stages
xcore tp tn vinp vinn vref vref vss top_gate in_on in_off wellp welln gp_pa0 gn_pa0 gp_pb0
+ gn_pb0 gp_na0 gn_na0 gp_nb0 gn_nb0 gp_pa1 gn_pa1 gp_pb1 gn_pb1 gp_na1 gn_na1 gp_nb1
+ gn_nb1 gp_pa2 gn_pa2 gp_pb2 gn_pb2 gp_na2 gn_na2 gp_nb2 gn_nb2 gp_pa3 gn_pa3 gp_pb3
+ gn_pb3 gp_na3 gn_na3 gp_nb3 gn_nb3 gp_pa4 gn_pa4 gp_pb4 gn_pb4 gp_na4 gn_na4 gp_nb4
+ gn_nb4 g_pa5 g_pb5 g_na5 g_nb5 g_pa6 g_pb6 g_na6 g_nb6 g_pa7 g_pb7 g_na7 g_nb7 g_pa8
+ g_pb8 g_na8 g_nb8 g_pa9 g_pb9 g_na9 g_nb9 g_pa10 g_pb10 g_na10 g_nb10 g_pa11 g_pb11
+ g_na11 g_nb11 g_pa12 g_pb12 g_na12 g_nb12 g_pa13 g_pb13 g_na13 g_nb13 g_pa14 g_pb14
+ g_na14 g_nb14 g_pa15 g_pb15 g_na15 g_nb15 g_pa16 g_pb16 g_na16 g_nb16 g_pa17 g_pb17
+ g_na17 g_nb17 g_pa18 g_pb18 g_na18 g_nb18 dac_core

* driver logic
* Sampling elements float during track. Shift elements wait for en, so they
* move only after the top plates have opened.
xdrv0 hi0 lo0 en gp_pa0 gn_pa0 gp_pb0 gn_pb0 gp_na0 gn_na0 gp_nb0 gn_nb0 vdd vss dac_driver_ts
xdrv1 hi1 lo1 en gp_pa1 gn_pa1 gp_pb1 gn_pb1 gp_na1 gn_na1 gp_nb1 gn_nb1 vdd vss dac_driver_ts
xdrv2 hi2 lo2 en gp_pa2 gn_pa2 gp_pb2 gn_pb2 gp_na2 gn_na2 gp_nb2 gn_nb2 vdd vss dac_driver_ts
xdrv3 hi3 lo3 en gp_pa3 gn_pa3 gp_pb3 gn_pb3 gp_na3 gn_na3 gp_nb3 gn_nb3 vdd vss dac_driver_ts
xdrv4 hi4 lo4 en gp_pa4 gn_pa4 gp_pb4 gn_pb4 gp_na4 gn_na4 gp_nb4 gn_nb4 vdd vss dac_driver_ts
xdrv5 hi5 lo5 vdd g_pa5 g_pb5 g_na5 g_nb5 vdd vss dac_driver
xdrv6 hi6 lo6 vdd g_pa6 g_pb6 g_na6 g_nb6 vdd vss dac_driver
xdrv7 hi7 lo7 vdd g_pa7 g_pb7 g_na7 g_nb7 vdd vss dac_driver
xdrv8 hi8 lo8 vdd g_pa8 g_pb8 g_na8 g_nb8 vdd vss dac_driver
xdrv9 hi9 lo9 vdd g_pa9 g_pb9 g_na9 g_nb9 vdd vss dac_driver
xdrv10 hi10 lo10 vdd g_pa10 g_pb10 g_na10 g_nb10 vdd vss dac_driver
xdrv11 hi11 lo11 vdd g_pa11 g_pb11 g_na11 g_nb11 vdd vss dac_driver
xdrv12 hi12 lo12 vdd g_pa12 g_pb12 g_na12 g_nb12 vdd vss dac_driver
xdrv13 hi13 lo13 en g_pa13 g_pb13 g_na13 g_nb13 vdd vss dac_driver
xdrv14 hi14 lo14 en g_pa14 g_pb14 g_na14 g_nb14 vdd vss dac_driver
xdrv15 hi15 lo15 en g_pa15 g_pb15 g_na15 g_nb15 vdd vss dac_driver
xdrv16 hi16 lo16 en g_pa16 g_pb16 g_na16 g_nb16 vdd vss dac_driver
xdrv17 hi17 lo17 en g_pa17 g_pb17 g_na17 g_nb17 vdd vss dac_driver
xdrv18 hi18 lo18 en g_pa18 g_pb18 g_na18 g_nb18 vdd vss dac_driver

* reference decoupling
xdecap vref vss vref_decap

* comparator, preamp inp on the N-side top plate
xpre tn tp outp outn vdd vss preamp
xlatch outp outn clk cmp_en dp dn vdd vss strongarm

* estimated wire loads, no layout yet
cwire_tp tp vss 5f
cwire_tn tn vss 5f
cwire_en en vss 30f
cwire_vref vref vss 50f
.ends sar_half
