# Trim against the RF driver

This record is written by `make trim_driver` at revision 3675f7b with uncommitted changes, which ran

    signoff sim signoff/shim_rail.toml trim --corner tt --samples 3 --at driver=50,200,1000 --at reread=1 -j 3 --out build/trim_driver

signoff reported: "Not a sign-off. Configured netlists; runs in build/trim_driver/spec"

Each mismatch sample is trimmed at tt with the resistance below behind each 10 nF coupling capacitor, then its code is read again with each other driver. The LO feedthrough at the gates mixes to DC through the sample's mismatch, so the offset depends on what drives the pins. Offsets are in mV.

| Sample | Trimmed with (Ohm) | Code | Untrimmed | Trimmed | Read with 50 Ohm | Read with 200 Ohm | Read with 1000 Ohm | Read with 10000 Ohm |
|---|---|---|---|---|---|---|---|---|
| 1 | 50 | 2 | 5.69 | 0.29 | -0.29 | -1.88 | -12.58 | -21.16 |
| 1 | 200 | 1 | 4.09 | 1.20 | 2.80 | 1.20 | -9.50 | -18.09 |
| 1 | 1000 | 34 | -6.62 | 0.69 | 11.65 | 10.05 | -0.69 | -9.29 |
| 2 | 50 | 1 | 3.34 | 0.40 | 0.40 | -0.94 | -9.76 | -16.63 |
| 2 | 200 | 1 | 2.01 | 0.94 | 0.40 | -0.94 | -9.76 | -16.63 |
| 2 | 1000 | 34 | -6.82 | 1.02 | 9.17 | 7.83 | -1.02 | -7.91 |
| 3 | 50 | 2 | 7.00 | 1.26 | 1.26 | -0.57 | -13.04 | -23.32 |
| 3 | 200 | 2 | 5.17 | 0.57 | 1.26 | -0.57 | -13.04 | -23.32 |
| 3 | 1000 | 35 | -7.32 | 1.32 | 15.68 | 13.84 | 1.32 | -8.98 |
