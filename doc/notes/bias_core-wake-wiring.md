# Reference wiring and the wake-up time

After pd falls, the slew assist pulls vbs down until I_U passes I_T. Its nodes at, au and ak are charged by fractions of a nanoamp, so their wiring sets much of the wake-up time. The schematic carried no wire load on them.

## What we saw

We ran the pd bench at ss_cold with the drawn reference in place of its schematic, the DAC and mirrors extracted as in `signoff/snorra.toml`. The configuration was that file's library, corners and pd bench, with bias_core given `build/gds/bias_core.gds`. With the core's schematic (without its wire-load estimates) wake_time read 175.6 us. With the first drawn layout, which passed its own checks, it read 212.2 us against the limit of 200 us.

To find the cause we deleted the wiring capacitors of one net at a time from the extracted netlist and ran the deck again. Deleting those of ak gave 193.4 us and those of pd 194.5 us. Deleting those of pd_b made it slower, and no other net moved it by more than 6 us. ak had 40 fF of wiring. Its metal 4 track lay between those of pd and pd_b, which coupled 9 fF each, and the generator's gate contact bars along the 40 um of gate of xmnk and xmnk2 added about 8 fF. au lay on pd's other side.

## Fix

- The metal 4 tracks were reordered. pd and pd_b are now the two top tracks, and ak has a free track on either side.
- The two l = 20 gates of the ak diode are drawn without contact bars. Poly joins them under the nk contact, and one contact beside the drain ties them to it.
- The I_T mirror (xmpt, xmpm) moved to the end of the upper PMOS row, next to the NMOS rows, and both NMOS rows now start with the devices on at and ak.

ak now carries 16 fF, au 19 fF and at 6 fF.

## Result

| corner | wake_time, core schematic | wake_time, core drawn | wake_peak, core drawn |
|---|---|---|---|
| tt | 135.3 us | 152.0 us | 1.18 |
| ss_cold | 175.6 us | 198.6 us | 1.09 |
| ff_hot | 106.0 us | 117.0 us | 1.36 |

The limits are 200 us and 2. At ss_cold each femtofarad on ak still costs about 0.5 us. With every wiring capacitor of the core deleted the deck reads 178.5 us, so 20 of the 23 us come from wiring, most of it on short routes or on the poly of the l = 20 gates. The margin of 1.4 us holds only while the macro adds nothing to at, au or ak.

We have since cut the gate on ak and doubled the currents that charge it (see "bias_core: slew assist sized for the wake-up time").
