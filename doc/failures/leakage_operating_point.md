# Leakage bench read before the rectifier had settled

**What failed.** At slow_cold (leakage bench, schematic, 426ad93) (70 C, 2.5 V on storage, no RF) the operating point of the leakage bench failed. Gmin and source stepping both gave up and ngspice's transient fallback supplied the start. It left the chain unevenly divided, with d11 at 1.36 V and the last stage holding about 1.1 V in reverse, and the bench read 0.49 nA. Its check compared two windows 4 us apart, which passed although the current moved by 6% between them. Run on to 3 ms from that start, the stage nodes still moved by up to 0.09 mV/us and the current wandered between 0.26 and 0.33 nA.

**Cause.** Without RF every stage node is set only by the reverse currents of the devices around it, picoamps at slow_cold on 0.2 to 0.5 pF, so the chain's division takes milliseconds to even out. At typical and fast_hot the operating point converged directly to an even division (d1 = 2.5 V / 12 at fast_hot), so only slow_cold was affected.

**Fix.** The bench now presets every stage node, gate and pump node at its even share of storage with no gate compensation (benches/include/rectifier_preset.inc with vc0 = va0 = 0), runs 2 ms, and reads the current over the last 0.2 ms. It prints the largest drift of any of the 71 stage nodes over that window and fails if a node moves by more than 20 uV/us or the current by more than 2% between the last two windows. From the preset, slow_cold settles at 0.126 nA with every node within 8.4 uV/us, typical at 1.288 nA (3.8 uV/us) and fast_hot at 9.09 nA (5.4 uV/us) (leakage bench, schematic, 9ad0d5a). With the preset removed the bench now fails at slow_cold on x12.xs, still moving by 0.17 mV/us at 2 ms.
