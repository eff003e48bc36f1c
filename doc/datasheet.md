# meilo-mixer datasheet

I-channel single-balanced downconversion mixer with IIP2 trim, SKY130, 900 MHz LO

## 1. Description

meilo-mixer is the I-channel downconversion mixer of a sub-GHz direct-conversion receiver. It runs from one supply of 1.62 to 1.98 V over -40 to 85 C, converts a 900 MHz band to baseband with a voltage gain of about 16.6 dB, and reaches an IIP2 of 55 dBm or more after trim. Its IIP2 trim parallels each RC load with a 5-bit binary-weighted array of switched res_xhigh_po units, so that a deliberate load imbalance cancels the circuit's own even-order asymmetry (Kivekäs et al., Calibration Techniques of Active BiCMOS Mixers, Section III).

A common-source NMOS transconductor (M1, 2 mA) drives an NMOS switching pair through the tail node t. A long-channel PMOS current-boost source takes 1.2 mA of M1's current at the tail, so the switches and loads carry 0.8 mA and the loads can be large for their headroom. Each load is a res_high_po resistor of about 980 ohm, drawn as two series halves, with a cap_mim_m3_1 capacitor of 5.4 pF, which with the 0.5 pF next-stage load places the output pole near 27 MHz. A resistively loaded differential buffer drives the switch gates with 0.5 V peak differential at a high level of vdd - 0.1 V. A PMOS mirror fed from an external 20 uA reference biases every block, and M1's gate comes from a one-tenth replica of M1 under a replica of the on switch.

```
                          vdd
        ┌──────────────────┼──────────────────┬──────────────────┐
     load_p             load_n            boost MPB          lo_buffer ◄── lop, lon
  R_L | C_L | c     R_L | C_L | 31-c       (long L)              │
        │ outp             │ outn             │              gp  │  gn
       MSP ◄── gp         MSN ◄── gn          │
        └────────┬─────────┘                  │
                 t ◄──────────────────────────┘
                 │
  rf ──────────► M1 (gm_stage)
                 │
                vss

  iref ──► bias ──► vbp (boost, mirrors), rf through R_B, vbn and vcm (lo_buffer)
  trim4..trim0 ──► load_p (c units on), load_n (31 - c units on)
```

The trim code c turns on c units in load_p and 31 - c in load_n, so the total trim conductance is constant. With each unit at 296 times R_L, the load imbalance spans -9.9% at code 0 to +9.9% at code 31 in steps of 0.64%. Code 16 is the untrimmed default.

The core (transconductor, switching pair and both trimmed loads) is drawn as one cell, `mixer_core`, and is simulated from its extraction. The LO buffer, the boost and the bias stay schematic, with estimated wire loads on the nets between blocks.

| Block | File | Devices |
|---|---|---|
| transconductor | cells/gm_stage.spice | M1 nfet_01v8, 50 um / 0.25 um, 10 fingers |
| current boost | cells/boost.spice | MPB pfet_01v8_lvt, 480 um / 2 um |
| switching pair | cells/switch_pair.spice | MSP, MSN nfet_01v8_lvt, 32 um / 0.15 um |
| trimmed load | cells/trim_load.spice | R_L as two series res_high_po halves, C_L cap_mim_m3_1, 31 res_xhigh_po units, 5 pfet_01v8 switches, 5 inverters |
| LO buffer | cells/lo_buffer.spice | nfet_01v8 pair and tail, res_high_po loads and bias, MIM input couplers |
| bias | cells/bias.spice | pfet_01v8_lvt mirror, M1 and LO tail replicas, R_B |
| core | cells/mixer_core.spice | gm_stage, switch_pair, two trim_load |
| top | cells/mixer.spice | mixer_core, boost, lo_buffer, bias |

## 2. Ports

The top-level subcircuit `mixer` has the ports below.

| Port | Direction | Level | Description |
|---|---|---|---|
| rf | input | 0.95 V DC, set inside | transconductor gate, driven AC-coupled from 200 ohm |
| lop, lon | input | 0.3 V peak each side | 900 MHz LO from 50 ohm each side, AC-coupled inside |
| outp, outn | output | about vdd - 0.38 V | differential baseband, each loaded by 0.5 pF |
| trim4 .. trim0 | input | 1.8 V CMOS, static | IIP2 trim code c, 0 to 31 |
| iref | input | vdd - 0.9 V at tt | 20 uA sunk by an nfet mirror |
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V) | one supply for every block |

@@ELECTRICAL@@
