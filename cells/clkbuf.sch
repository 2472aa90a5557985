v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkbuf: the IP's clock input buffer for one bench clock (non-inverting, two inverters).
Topology: in -> inverter (4n/6p fins) -> mid -> inverter (16n/24p fins) -> out.
Sizes: one buffer drives one clock phase of both rails of a slice. Its heaviest load is ck2 at
2 GHz: eight tspc_mux2, 136 fins of clocked gates plus wires; the 8 GHz phases carry two retime2
and four mux2_hr, 78 and 72 fins. The 16n/24p output stage gives those loads 20-80 % edges of
about 8 ps at the slow corner (txser bench). Half that size (8n/12p) gave 14 ps there, and the
rail's edges spread by 5.4 ps instead of 4.3 ps (the clocked gates' load moves with the data,
and a slow clock edge turns that into timing); the larger buffer costs about 20 uW. The 4n/6p
first stage (fan-out 4) keeps the load on the bench's source small. PMOS 1.5x NMOS for near
equal rise and fall.
Devices: i1 inverter in -> mid (4n/6p fins), i2 inverter mid -> out (16n/24p fins).
Every device lvt, l = 21 nm; inverter X is MXp and MXn (Mi1p, Mi1n, Mi2p, Mi2n).
Wire load: C1 puts (cwire*cscale) to vss on mid, the one net of the cell that is not a port or
a supply (the ports are loaded where the cell is used).
Drawing: the devices stand on a grid with a net label on every pin; the ports are ipin, opin and
iopin.} 0 -740 0 0 0.3 0.3 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=in}
C {opin.sym} 300 -140 0 0 {name=p2 lab=out}
C {iopin.sym} 300 -180 0 0 {name=p3 lab=vdd}
C {iopin.sym} 300 -220 0 0 {name=p4 lab=vss}
C {finfet/pfet.sym} 0 0 0 0 {name=Mi1p model=pmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {finfet/nfet.sym} 100 0 0 0 {name=Mi1n model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 100 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 100 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vss}
C {finfet/pfet.sym} 200 0 0 0 {name=Mi2p model=pmos_lvt nfin=24 l=21n}
C {lab_pin.sym} 200 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 200 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
C {finfet/nfet.sym} 300 0 0 0 {name=Mi2n model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 300 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 300 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
C {capa.sym} 0 200 0 0 {name=C1 value="\{cwire*cscale\}"}
C {lab_pin.sym} 0 170 0 0 {name=l17 lab=mid}
C {lab_pin.sym} 0 230 0 0 {name=l18 lab=vss}
