# Model mismatch record

Made by `make model_records` on 2026-12-23: `tools/model_records.py build/sim/model_samples doc/model_records.md --corners slow,fast --samples 1000 --seed 1`.
The sigmas come from the model bench's block runs over the fixed-seed mismatch samples of signoff (`signoff sim benches/crossings.toml model --samples 40`). The model then draws 1000 samples with them at each corner, runs the trim search of the RTL and all 256 codes into the next stage, and the project's extractor gives DNL and INL. The comparator offset is not drawn.

## slow

| Sigma from the block runs | Value |
|---|---|
| SIGMA_L0 | 2.1976 % |
| SIGMA_L1 | 0.8926 % |
| SIGMA_L2 | 0.8635 % |
| SIGMA_L3 | 0.3388 % |
| SIGMA_B16 | 0.2454 % |
| SIGMA_T | 0.1742 % |
| SIGMA_LEG_0 | 0.9128 % |
| SIGMA_LEG_1 | 1.0594 % |
| SIGMA_LEG_2 | 1.4748 % |
| SIGMA_LEG_3 | 0.9437 % |
| SIGMA_LEG_4 | 0.6171 % |
| SIGMA_LEG_5 | 0.4958 % |
| SIGMA_SINK | 0.2454 % |
| SIGMA_GAIN | 2.2801 % |

The model agreed with the transistor INL within 0.074 LSB in the worst of the 40 block-run samples (inl_error_lsb, mean 0.055).

| Figure over the model samples | Value |
|---|---|
| samples | 1000 |
| monotonic with DNL of 0.9 LSB or less | 100.0 % |
| DNL of 0.5 LSB or less | 100.0 % |
| worst DNL | 0.347 LSB |
| worst INL | 0.486 LSB |
| INL mean + 3 sigma | 0.406 LSB |
| trimmed full scale, mean and sigma | +0.049 %, 0.331 % |
| trimmed full scale, lowest and highest | -0.897 %, +1.015 % |
| trimmed full scale outside +/-2 % | 0 |
| trim codes used | 23 to 41 |

## fast

| Sigma from the block runs | Value |
|---|---|
| SIGMA_L0 | 1.6848 % |
| SIGMA_L1 | 0.7042 % |
| SIGMA_L2 | 0.7515 % |
| SIGMA_L3 | 0.3064 % |
| SIGMA_B16 | 0.2459 % |
| SIGMA_T | 0.1716 % |
| SIGMA_LEG_0 | 0.8599 % |
| SIGMA_LEG_1 | 0.9970 % |
| SIGMA_LEG_2 | 1.2407 % |
| SIGMA_LEG_3 | 0.8295 % |
| SIGMA_LEG_4 | 0.4886 % |
| SIGMA_LEG_5 | 0.3837 % |
| SIGMA_SINK | 0.1785 % |
| SIGMA_GAIN | 3.6342 % |

The model agreed with the transistor INL within 0.040 LSB in the worst of the 40 block-run samples (inl_error_lsb, mean 0.029).

| Figure over the model samples | Value |
|---|---|
| samples | 1000 |
| monotonic with DNL of 0.9 LSB or less | 100.0 % |
| DNL of 0.5 LSB or less | 100.0 % |
| worst DNL | 0.339 LSB |
| worst INL | 0.394 LSB |
| INL mean + 3 sigma | 0.286 LSB |
| trimmed full scale, mean and sigma | -0.416 %, 0.273 % |
| trimmed full scale, lowest and highest | -1.204 %, +0.324 % |
| trimmed full scale outside +/-2 % | 0 |
| trim codes used | 20 to 49 |
