# Extracted cell delay

Command: `.venv/bin/python bench/gate_delay.py inv_1 inv_2 inv_4 buf_2 nand2_1 nor2_1 aoi21_1 oai21_1 xor2_1 xnor2_1`
Magic-extracted netlists with R and C, tt 27 C, input driven by an extracted inv_1, 2 fF load, worst arc (50 % to 50 %). Low supply 0.40 V (tech/supply.toml).

| cell | area um2 | delay 0.4 V | worst arc | delay 1.8 V | worst arc |
|---|---:|---:|---|---:|---|
| inv_1 | 3.754 | 193 ns | A↑ {} | 92.4 ps | A↓ {} |
| inv_2 | 6.256 | 131 ns | A↑ {} | 70.3 ps | A↓ {} |
| inv_4 | 11.261 | 101 ns | A↑ {} | 72.3 ps | A↓ {} |
| buf_2 | 8.758 | 242 ns | A↑ {} | 180 ps | A↓ {} |
| nand2_1 | 6.256 | 505 ns | B↑ {'A': 1} | 125 ps | B↓ {'A': 1} |
| nor2_1 | 6.256 | 245 ns | B↑ {'A': 0} | 228 ps | B↓ {'A': 0} |
| aoi21_1 | 8.758 | 743 ns | A2↑ {'A1': 1, 'B1': 0} | 325 ps | A2↓ {'A1': 1, 'B1': 0} |
| oai21_1 | 8.758 | 635 ns | A1↑ {'A2': 0, 'B1': 1} | 305 ps | A1↓ {'A2': 0, 'B1': 1} |
| xor2_1 | 16.266 | 866 ns | B↑ {'A': 1} | 389 ps | B↓ {'A': 1} |
| xnor2_1 | 16.266 | 793 ns | B↑ {'A': 0} | 380 ps | B↓ {'A': 0} |
