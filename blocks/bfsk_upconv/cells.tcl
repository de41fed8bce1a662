# ------------------------------------------------------------------------------
# cells.tcl
# Primitive instances of the up-converter's cells
# ------------------------------------------------------------------------------

# ---- ppf ---------------------------------------------------------------------
# Each stage: four 205.6 kohm resistors of ten w=0.5u l=40u segments, interleaved
rppd_array name ppf_r1 w 0.5u l 40u resistors 4 segments 10 order auto dummies 1
rppd_array name ppf_r2 w 0.5u l 40u resistors 4 segments 10 order auto dummies 1
# Stage capacitors of two units each: 1.91 pF (408 kHz) and 1.27 pF (612 kHz)
cmim_array name ppf_c1 w 25.1u l 25.1u units 2,2,2,2 rows 2 columns 4 dummies 0
cmim_array name ppf_c2 w 20.5u l 20.5u units 2,2,2,2 rows 2 columns 4 dummies 0

# ---- modulator -----------------------------------------------------------------
# Switches of the Q polarity switch and the I path: w=4u l=0.13u a device (two 2u fingers)
mos_pair name mod_sw type nmos w 2u l 0.13u fingers 2 order auto dummies 1
# Data inverters: A makes data_b, B makes data_buf, on vss and vdd_sw
mos_pair name mod_invn type nmos w 1u l 0.13u fingers 2 order auto dummies 1
mos_pair name mod_invp type pmos w 2u l 0.13u fingers 2 order auto dummies 1

# ---- mixer ---------------------------------------------------------------------
# Commutating switches, w=4u l=0.13u a device (two 2u fingers), as the modulator's
mos_pair name mix_sw type nmos w 2u l 0.13u fingers 4 order auto dummies 1

# ---- driver --------------------------------------------------------------------
# Coupling and summing: four 200 fF capacitors of two 8.2 um units each
cmim_array name drv_c w 8.2u l 8.2u units 2,2,2,2 rows 2 columns 4 dummies 0
# Base resistors from the bias node, 20.6 kohm each
rppd_array name drv_rb w 0.5u l 20u resistors 2 segments 4 order auto dummies 1
# Differential pair, two Nx=2 devices a side, cross-quad, common emitter
npn_pair name drv_q nx 2 devices 2 order auto emitters common
# Collector loads, 1.11 kohm each
rppd_array name drv_rl w 1u l 1.9u resistors 2 segments 2 order auto dummies 1
# Vbe replica: two Nx=1 devices in parallel, diode-connected
npn_pair name drv_rep nx 1 devices 1 emitters common cc 0
# Mirror reference, 15.5 kohm
rppd_array name drv_rref w 0.5u l 20u resistors 1 segments 3 order auto dummies 1
# Replica feed (0.98 kohm) and replica emitter (3.42 kohm), 489 ohm segments
rppd_array name drv_rrep w 1u l 1.64u segments 2,7 order auto dummies 1
# Tail mirror 1:24, reference 10u and tail 240u at l=0.5u: one 10u gate a unit, in one row
mos_pair name drv_mir type nmos mode mirror ratio 1:24 w 10u l 0.5u fingers 1 rows 1
