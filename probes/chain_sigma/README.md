# Chain sigma probe

## 1. Testbench

The probe tests the square-root law for path delay under local mismatch at typ (`mos_tt_mismatch` of the ihp-sg13g2 low-voltage MOS library, VDD 1.20 V, 25 C). One deck per cell holds three chains of 1, 4 and 16 measured stages. Every chain is driven through one unmeasured stage of the same cell and loaded by one more, so every measured stage sees a realistic slew and load. The inv_1 chains of 4 and 16 stages therefore hold an even number of inverting stages.

All three chains share one ideal ramp source (0 V to 1.2 V, 100 ps from 20 % to 80 %), which rises at 100 ps and falls later in the same transient. Every sample is one transient of all chains, so each device draws its mismatch once per sample. Crossings at 0.6 V are measured at the output of the driver and of every measured stage, and at the internal node (`net1`) of every buffer in the 16-stage chain.

The files are listed below.

| File             | Contents                                               |
|------------------|--------------------------------------------------------|
| `chain.sp`       | Deck template (chains, ramp, measures, sample loop)     |
| `chain_sigma.py` | Fills and runs the decks, parses and reduces the output |

## 2. Quantities

The reduction uses the following definitions. Edges are named by the input of the measured stage, so for inv_1 the rising edge is the one where the chain input falls.

| Quantity            | Definition                                                                                   |
|---------------------|----------------------------------------------------------------------------------------------|
| Gate sigma          | sqrt((sigma_rise^2 + sigma_fall^2)/2) of the 1-stage chain delay                              |
| Path sigma          | The same for the n-stage chain, driver output to last measured output                        |
| Ratio               | Path sigma over gate sigma, quoted as ratio/sqrt(n)                                           |
| rho                 | Mean Pearson coefficient of adjacent stage delays, 15 pairs and 2 edges of the 16-stage chain |
| Predicted           | sqrt(n + 2 (n-1) rho)/sqrt(n)                                                                 |
| 90 % band           | 5th and 95th percentile of ratio/sqrt(16) over 10000 bootstrap resamples of the samples, seed 7 |
| Halves inside       | Mean coefficient between the two inverter halves of one buffer (A to net1, net1 to X)         |
| Halves across       | Mean coefficient between the second half of a buffer and the first half of the next          |
| Twin difference     | Largest difference between the identical first stages of the 4- and 16-stage chains in one sample |

The project bound requires ratio/sqrt(n) within 25 % of 1 for n = 4 and n = 16.

## 3. Results

Each family was run with 100 samples. The main results are given in the table below, with the ratio quoted as ratio/sqrt(n).

| Cell         | Samples | Seed | Gate sigma, rise / fall (ps) | n = 4 | n = 16 | 90 % band, n = 16 | rho   | Predicted n = 4 | Predicted n = 16 |
|--------------|---------|------|------------------------------|-------|--------|-------------------|-------|-----------------|------------------|
| sg13g2_inv_1 | 100     | 1001 | 0.76 / 0.65                  | 1.191 | 1.271  | 1.13 to 1.43      | 0.316 | 1.214           | 1.262            |
| sg13g2_buf_1 | 100     | 2001 | 1.34 / 1.14                  | 0.960 | 1.139  | 1.02 to 1.27      | 0.127 | 1.091           | 1.113            |
| sg13g2_buf_8 | 100     | 3001 | 0.76 / 1.10                  | 1.175 | 1.100  | 0.96 to 1.26      | 0.112 | 1.081           | 1.100            |

The supporting figures are given in the next table. The stage sigma inside the 16-stage chain matches the gate sigma within 4 %, so the prediction from rho alone is fair.

| Cell         | Mean stage delay (ps) | Gate sigma (ps) | In-chain stage sigma (ps) | rho 90 % band  | rho, lag 2 | Twin difference (ps) | Halves inside | Halves across |
|--------------|-----------------------|-----------------|---------------------------|----------------|------------|----------------------|---------------|---------------|
| sg13g2_inv_1 | 29.55                 | 0.708           | 0.682                     | 0.287 to 0.341 | 0.071      | 2.69                 |               |               |
| sg13g2_buf_1 | 54.41                 | 1.242           | 1.215                     | 0.094 to 0.158 | 0.002      | 4.59                 | 0.370         | 0.243         |
| sg13g2_buf_8 | 52.88                 | 0.943           | 0.917                     | 0.084 to 0.140 | 0.035      | 3.96                 | 0.567         | 0.213         |

The inv_1 chain reproduces the slew coupling of the earlier probe (rho about 0.3). Its 16-stage ratio of 1.27 sqrt(n) lies just outside the 25 % bound, its band overlaps the earlier 1.19 to 1.53, and the correlated prediction (1.26) accounts for it. Both buffer cells land near 1.10 to 1.14 sqrt(n) for 16 stages, inside the bound, with adjacent-stage rho near 0.12. The coupling between inverter halves is strong inside the buffer (0.37 for buf_1, 0.57 for buf_8, where a small first stage drives a large second one) and is weaker across the cell boundary (0.21 to 0.24) than between two inv_1 stages (0.32). Note that 100 samples leave about 10 % error on a single ratio, which is why buf_1 shows 0.96 at n = 4.

## 4. Simulator notes

Seeds are set with `setseed` in the control block, followed by `mc_source` before the first sample. In ngspice 45, `set rndseed` (in the `.spiceinit` copy or in the control block) gave different draws on every rerun, and `.option seed` in the netlist is read again by every `mc_source`, so all samples came out identical. With `setseed`, a rerun with the same seed repeats every crossing exactly and a second seed gives different samples. `mc_source` redraws the `agauss` parameters per device, as the twin differences in section 3 show. `reset` is not used.

The transient step is limited to 2 ps, which keeps a stage delay within 40 fs of a run at 0.25 ps. The falling edge enters while the rising one is still in the 16-stage chain (at 800 ps for inv_1 and 1000 ps for the buffers, ending at 1.8 ns and 2.4 ns). The two waves stay more than ten stages apart, and the inv_1 delays matched a 4 ns window within 8 fs.

## 5. Reproduction

The results were produced by the command below. Run folders, decks and logs are left under `/tmp/probe_chain/`.

```
cd probes/chain_sigma
python3 chain_sigma.py run --cells sg13g2_inv_1 sg13g2_buf_1 sg13g2_buf_8 --samples 100
```

The run took 14 min 9 s of wall time with at most two ngspice processes (inv_1 251 s, buf_1 614 s, buf_8 495 s), while other simulations shared the machine. `python3 chain_sigma.py reduce --cells ...` rebuilds the tables from the logs, and `python3 chain_sigma.py check --cells sg13g2_inv_1 --samples 3` repeats the seed and redraw check.
