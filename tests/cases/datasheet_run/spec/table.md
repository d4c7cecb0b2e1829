| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin, fast mode | at least 45 | 60 | deg | slow_cold | 60 | 90 | met on the schematic |
| ERDR with DC mismatch | at least 1.36, at most 1.44 | 1.43 | V | slow_cold, 3sigma of 30 samples | 1.37 | 1.43 | met on the schematic |
| supply current, fast mode | at most 100 | 55.1 | uA | tt | 55.1 | 55.1 | met on the schematic |
| PSRR at 1 MHz | at least 20 | 48.2 | dB | fast_hot | 48.2 | 49.1 | met on the schematic |
| PSRR at 1 MHz | at least 30 | 48.2 | dB | fast_hot | 48.2 | 49.1 | met on the schematic (stretch) |
| model against the transistors | at most 20 |  | % |  |  |  | not measured |
| log slope, stated | no limit | -81.079 | mV/decade | tt | -84.934 | -67.664 | measured on the schematic (stretch) |
| RDR error, driver alone | at most 10 | 0.23624 | mV | tt | 0.14596 | 0.23624 | met |
