# Full-scale steps kicked VCN and the whole array current

## What failed

The settling bench gave 401 ns at tt and 275 ns at ff_hot for a rising full-scale step, against a limit of 60 ns, while the falling step settled in about 50 ns. The function bench at ff_hot gave an endpoint INL of 1.42 LSB, almost all of it at code 1022, which is sampled 90 ns after a step of 254 LSB.

## Cause

A segment that moves between a dump bus and OUTS moves its switch source by 0.1 V (DMPM sits above OUTS at low dump current), and by up to 0.4 V on a step from code 0, where OUTS floats near 1.2 V. The gate-drain charge of the 1,010 cascode cells landed on VCN, which had only the cascode gates on it, and dipped it by 2.7 mV. The array's source drains sat at 0.27 V, where an L=15 cell is barely saturated and its current moves by 13% a volt, so the dip moved the whole array. The sources' gate-drain charge then dragged VBN, whose 120 pF recovers in about a microsecond. A step probe from code 768 to 1022 at tt left IOUT 1.7 LSB short 50 ns after the edge.

## Fix

The cascode bias resistor went from 67.5 to 92.5 kOhm, so the source drains sit near 0.37 V, deeper in saturation. Two nfet_01v8 MOS capacitors of W=100 L=20 (about 30 pF) now hold VCN. The same probe then left IOUT 0.17 LSB short at 50 ns, with a VCN dip of 0.28 mV, and the settling bench gave 46.7 ns at tt (rising 39.0 ns, falling 46.7 ns).
