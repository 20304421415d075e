* chusplit one half: sampling switch, P and N DACs, drivers, decoupling, comparator
* Decks include this file. It does not include the cells, which signoff supplies.
.subckt sar_half vinp vinn vref vdd vss clk track cmp_en hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7
+ hi8 hi9 hi10 hi11 hi12 hi13 hi14 hi15 hi16 hi17 hi18 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
+ lo8 lo9 lo10 lo11 lo12 lo13 lo14 lo15 lo16 lo17 lo18 dp dn

* sampling switch, vcmt is the local reference
xsw vinp vinn track vref tp tn lp ln pa0 pb0 pa1 pb1 pa2 pb2 pa3 pb3 pa4 pb4
+ na0 nb0 na1 nb1 na2 nb2 na3 nb3 na4 nb4 en vdd vss sample_switch

* DAC sides
xdacp tp lp pa0 pb0 pa1 pb1 pa2 pb2 pa3 pb3 pa4 pb4 pa5 pb5 pa6 pb6 pa7 pb7 pa8 pb8 pa9
+ pb9 pa10 pb10 pa11 pb11 pa12 pb12 pa13 pb13 pa14 pb14 pa15 pb15 pa16 pb16 pa17 pb17
+ pa18 pb18 vss dac
xdacn tn ln na0 nb0 na1 nb1 na2 nb2 na3 nb3 na4 nb4 na5 nb5 na6 nb6 na7 nb7 na8 nb8 na9
+ nb9 na10 nb10 na11 nb11 na12 nb12 na13 nb13 na14 nb14 na15 nb15 na16 nb16 na17 nb17
+ na18 nb18 vss dac

* drivers, strength about one per 4 units of half capacitance
* Sampling elements float during track. Shift elements wait for en, so they
* move only after the top plates have opened.
xdrv0 hi0 lo0 en pa0 pb0 na0 nb0 vref vdd vss dac_driver_ts strength=4
xdrv1 hi1 lo1 en pa1 pb1 na1 nb1 vref vdd vss dac_driver_ts strength=2
xdrv2 hi2 lo2 en pa2 pb2 na2 nb2 vref vdd vss dac_driver_ts strength=2
xdrv3 hi3 lo3 en pa3 pb3 na3 nb3 vref vdd vss dac_driver_ts strength=1
xdrv4 hi4 lo4 en pa4 pb4 na4 nb4 vref vdd vss dac_driver_ts strength=1
xdrv5 hi5 lo5 vdd pa5 pb5 na5 nb5 vref vdd vss dac_driver strength=1
xdrv6 hi6 lo6 vdd pa6 pb6 na6 nb6 vref vdd vss dac_driver strength=1
xdrv7 hi7 lo7 vdd pa7 pb7 na7 nb7 vref vdd vss dac_driver strength=1
xdrv8 hi8 lo8 vdd pa8 pb8 na8 nb8 vref vdd vss dac_driver strength=2
xdrv9 hi9 lo9 vdd pa9 pb9 na9 nb9 vref vdd vss dac_driver strength=1
xdrv10 hi10 lo10 vdd pa10 pb10 na10 nb10 vref vdd vss dac_driver strength=1
xdrv11 hi11 lo11 vdd pa11 pb11 na11 nb11 vref vdd vss dac_driver strength=1
xdrv12 hi12 lo12 vdd pa12 pb12 na12 nb12 vref vdd vss dac_driver strength=1
xdrv13 hi13 lo13 en pa13 pb13 na13 nb13 vref vdd vss dac_driver strength=1
xdrv14 hi14 lo14 en pa14 pb14 na14 nb14 vref vdd vss dac_driver strength=2
xdrv15 hi15 lo15 en pa15 pb15 na15 nb15 vref vdd vss dac_driver strength=1
xdrv16 hi16 lo16 en pa16 pb16 na16 nb16 vref vdd vss dac_driver strength=1
xdrv17 hi17 lo17 en pa17 pb17 na17 nb17 vref vdd vss dac_driver strength=1
xdrv18 hi18 lo18 en pa18 pb18 na18 nb18 vref vdd vss dac_driver strength=1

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
