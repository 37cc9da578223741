# Sizing tables

`make -C tables` runs the three decks here at tt, ss and ff through `benches/run.sh` and writes CSV files to `build/tables/`, which is not committed. `mos.sp` sweeps VGS from 0 V to the corner supply in 5 mV steps at VDS = 0.9 V and VBS = 0 for nfet_01v8, nfet_01v8_lvt and pfet_01v8 of W = 5 um (one finger) at L = 0.15 and 0.5 um, and writes `<device>_l0p15_<corner>.csv` and `<device>_l0p5_<corner>.csv` with the columns vgs_v, id_w_ua_um, gm_id_per_v, ft_ghz and gm_gds. For the PMOS, vgs_v is VSG and every column is a magnitude. The values are the model's operating-point figures, and ft is gm/(2 pi Cgg) with Cgg including the overlap capacitance. The figures printed by the same run (`build/tables/mos-<corner>.txt`) give Vth, gm/id at 0.2 V overdrive, and id/W, ft and gm/gds where gm/id is 10 or 15. `inv.sp` measures an inverter (nfet W = 1 um, pfet W = 2 um, L = 0.15 um) driven by an identical inverter with a fanout of four, and `tspc.sp` measures the clock-to-output delay of a nine-transistor TSPC divide-by-2 stage of the same sizes, built with nfet_01v8 (`tspc_delay`) or nfet_01v8_lvt (`tspc_lvt_delay`) and clocked at 500 MHz through a two-inverter buffer. These write `<name>_delay_<corner>.csv` with the columns cload_ff, tphl_ps, tplh_ps and delay_ps (the mean of the two) for loads of 1 to 50 fF on the output.
