v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=pmos
format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"
template="name=M1 model=pmos_lvt nfin=2 l=21n spiceprefix=N"
}
V {}
S {}
E {}
L 4 0 -30 0 -15 {}
L 4 0 15 0 30 {}
L 4 -20 0 -10 0 {}
L 4 -10 -12 -10 12 {}
L 4 -5 -15 -5 15 {}
L 4 -5 -15 0 -15 {}
L 4 -5 15 0 15 {}
L 4 -5 0 20 0 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 -2.5 27.5 2.5 32.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=inout}
T {@name} 5 -27 0 0 0.2 0.2 {}
T {@model} 5 -14 0 0 0.2 0.2 {}
T {nfin=@nfin} 5 5 0 0 0.2 0.2 {}
