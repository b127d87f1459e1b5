stress sample with stand-ins for the kit devices
.include stress_cells.spice

* KIT DEVICE STAND-INS
* Resistors of 1 Gohm give every node a DC path and load the 1 pF stack for a time constant of 1 ms, far beyond the run.
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1
R1 d s 1g
R2 g s 1g
R3 b s 1g
.ends

.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1
R1 d s 1g
R2 g s 1g
R3 b s 1g
.ends

.subckt cap_cmim plus minus w=1u l=1u
C1 plus minus 1p
R1 plus minus 1g
.ends

.subckt isolbox isosub nwell bn
R1 isosub nwell 1g
R2 nwell bn 1g
.ends

.subckt cparasitic plus minus C=1f
C1 plus minus {C}
.ends

* SOURCES
Vdd vdd 0 1.2
Vhigh high 0 PWL(0 0 10n 3.0 20n 3.0)
Vin in 0 PWL(0 0.3 10n 0.3 15n 1.2 20n 1.2)
xdut vdd 0 in high core

.control
set num_threads=1
tran 0.2n 20n
write slow.raw
.endc
.end
