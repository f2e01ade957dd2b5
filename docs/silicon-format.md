# Silicon measurement CSV, format v1

The shuttle team's ring-oscillator readings, one row per measurement, read by
`impulse::silicon::read PATH` (lib/impulse/silicon.tcl). Example: `tests/cases/silicon/example.csv`.

## Layout
1. Line 1 is exactly `# impulse-ledger silicon v1` (the version; a reader refuses versions it
   does not know).
2. Blank lines and lines starting with `#` are skipped anywhere after line 1.
3. The first other line is the header: column names from the table below, any order, each once.
4. Every following line is one measurement with as many fields as the header. Standard CSV
   quoting (`"..."`, `""` for a quote) lets `notes` hold commas; a row must fit on one line.
5. Numbers are plain decimals or exponents (`480`, `4.8e2`). An empty field means "not measured"
   (allowed only for optional columns).

## Columns

| column | unit | required | rule |
|---|---|---|---|
| site | - | yes | die or site id, non-empty, unique in the file (a die measured twice gets two ids, e.g. `W3-D14@1.08V`) |
| vdd_V | V | yes | > 0 |
| temp_C | degC | yes | >= -273.15 |
| ring_period_ns | ns | one of the two | > 0 |
| ring_freq_MHz | MHz | one of the two | > 0; if both are given they must agree to 0.1% |
| div1_freq_MHz .. div4_freq_MHz | MHz | no | > 0 (divide by 2, 4, 8, 16) |
| idd_ring_uA, p_ring_uW | uA, uW | no | >= 0; ring supply current or power (either or both; not cross-checked) |
| idd_div_uA, p_div_uW | uA, uW | no | >= 0; divider supply |
| notes | - | no | free text |

Both ring columns may appear in the header; each row then needs at least one of them filled.

## What the reader returns
A list of dicts, one per row, in SI units (temperature stays in degC):
`line` (line number), `site`, `vdd` (V), `temp` (degC), `ring_period` (s) and `ring_freq` (Hz),
both always present, one derived from the other when only one was given; `div1_freq`..`div4_freq`
(Hz), `idd_ring`, `idd_div` (A), `p_ring`, `p_div` (W) when given; `notes` (empty string if none).

## Errors
One line, `FILE:LINE: field NAME: what is wrong`, e.g.
`x.csv:4: field vdd_V: 'abc' is not a number`. Checked: missing version line, unknown version,
unknown/duplicated/missing column, empty required field, non-numeric value, zero or negative
period/frequency, negative current/power, period and frequency inconsistent by more than 0.1%,
duplicate site id, wrong number of fields, no header, no rows.
