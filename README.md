# porspread

porspread is a spread-spectrum clock modulator hard macro on IHP SG13G2. It takes a clean
100 MHz clock and spreads the copy that drives board peripherals by about ±0.1 %, centred,
to lower that copy's 5th-harmonic emission peak. The clock passes through a 16-cell
differential current-starved delay line, and a modulation generator moves the line's delay
along a 50 kHz profile. Every output edge is its input edge plus a delay, so the mean
frequency equals the input's and random jitter does not accumulate as it does in a PLL.

```
clk_in ──50 Ω── input_buffer ──ckp/ckn──> delay_line (16 cells) ──dp/dn──> output_stage ──> clk_out
                     │ clk_logic               ▲ iout
                     ▼                         │
                  modgen (SV) ──code[7:0]──> dac <──vbp/vbc── ref_mirror <── iref, trim[3:0]
```

## Results

<!-- RESULTS -->
<!-- /RESULTS -->

## Use

The project needs `signoff`, the sign-off command installed on the design machines, with
ngspice 45, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list in `signoff/pending`.

Run the macro at typical and print its figures:

    make typical

Run the tests (pytest, the generator's smoke test, then `signoff run` on every
configuration in `signoff/`, and the pending list):

    make test

## Files

| Path | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE on sg13_lv devices; `porspread_core.spice` connects them |
| `rtl/modgen.sv` | modulation generator; `modgen_cosim.sv` wraps it for ngspice's d_cosim |
| `benches/` | testbenches: plain decks and the command benches of the trim, ramp, jitter and supply rows |
| `porspread/` | Python measurement code: edges, delays, duty, reversals, DNL and INL, trim, jitter estimate |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `tests/` | pytest tests of the measurement code, and the generator's smoke test |
| `doc/` | design notes and the design review table |
