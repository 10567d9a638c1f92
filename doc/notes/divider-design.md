# Feedback divider and its buffers

The divider takes the ring phase t1 through divbuf and divides it by N = 13 to 16. Its output fb goes through fbbuf to the SAFF clock, and the second cell's output cnt goes through cntbuf to the logic's frequency counter. The divider is a modular chain of four TSPC 2/3 cells, with an OR gate on the third cell's modulus input that cuts the fourth cell out for N = 13 to 15.

| file | subcircuit | kind | transistors |
|---|---|---|---|
| div23.sp | div23 | leaf | 32 |
| divext.sp | divext | leaf | 6 |
| divbuf.sp | divbuf | leaf | 4 |
| fbbuf.sp | fbbuf | leaf | 4 |
| cntbuf.sp | cntbuf | leaf | 4 |
| divider.sp | divider | parent | 134 |

## Ports

| subcircuit | ports |
|---|---|
| divider | ck p0 p1 p2 ext fb cnt vdd vss |
| div23 | ck modinb p out modout modoutb vdd vss |
| divext | ext modout modinb vdd vss |
| divbuf, fbbuf, cntbuf | in out vdd vss |

fb rises once per division period and is high for one input period. cnt is the clock of the third cell.

## Programming

With ext low the chain ends at the third cell and N = 8 + p0 + 2 p1 + 4 p2. With ext high and p = 000 all four cells divide by 2. The fourth cell keeps running with ext low, and its modulus output is ignored.

| N | p0 p1 p2 | ext | cnt periods per fb period |
|---|---|---|---|
| 13 | 1 0 1 | 0 | 3 |
| 14 | 0 1 1 | 0 | 3 |
| 15 | 1 1 1 | 0 | 3 |
| 16 | 0 0 0 | 1 | 4 |

## 2/3 cell

Each cell has two flops on the rising edge of its clock.

- a+ = not(a or m and p). a toggles, and when m and p are both high it stays low for one extra clock.
- m+ = a and modin. m is high for one clock of the cell in each division period.

The next cell is clocked by out, which is a through two inverters. The modulus signal runs up the chain as modoutb. The first cell's modout is fb. Each flop is a 9-transistor TSPC flop whose first stage is the logic gate with the clock pFET in its pull-up stack, so the third-stage node takes the gate's value at the rising edge. A TSPC third stage that holds a one across a clock edge glitches low, and on fb that glitch would reach the SAFF. m is therefore built as the NOR of ab and modinb, and neither a nor m is ever high for two clocks in a row. The bench finds no runt pulse on the SAFF clock.

Every device in the cell is rvt (divider-leakage). The speed limit is the modulus path from the first cell's clock through a, the second cell's m and modoutb, and back into the first cell's m gate, which must settle within one input period. Above the limit the chain can divide right again at some higher frequencies, so the bench searches upward and stops at the first failure.

## Buffers

- divbuf is the dummy load in the same form, a 2-fin inverter into a 2-fin inverter, and its second inverter drives ck. The ring phase sees the same load as the dummies on the other phases, and ck rises with t1.
- fbbuf is a 1-fin inverter and a 4-fin inverter into the SAFF clock (8 fins of gate, 10 before the SAFF took a clock
  buffer) and the 1.5 fF of fb wire. The second stage had 2 fins when the table below was printed (design note: Slow
  fb edge once fb carried its wire).
- cntbuf is a 1-fin inverter and a 2-fin inverter into the logic input (1 fF).

## Wire load

Every net of the block carries 0.15 fF of wire once. The leaves hold it on their internal nets, divider.sp on ck, fb, cnt and the chain nets, and fbbuf and cntbuf on their outputs. The series node inside a stack carries none. t1 belongs to the oscillator and carries its 1.5 fF there.

## Bench

`CORNER=tt python3 benches/divider.py` runs each ratio at N × 312.5 MHz in. A pulse source with 20 ps edges drives a 16-fin inverter (the tapbuf size) onto t1 with 1.5 fF. The program bits come through the same inverter. fbbuf drives a 4-fin nFET and a 4-fin pFET with source and drain on their rails, which stand for the SAFF clock pin
(5 fins each, with its 10 fins, when the table below was printed), and cntbuf drives 1 fF. The supplies ramp up over 100 ps (divider-operating-point), three division periods are left for start-up and the next six are counted.

- A count error is a fb period whose t1 rising-edge count is not N. A period that never came counts as one. This catches a first cell that misses its swallow, since N = 13 then divides by 12 while cnt still gives three periods.
- second_cell_periods_nN is the cnt period count per fb period farthest from floor(N/4).
- div_fmax_ghz and div_fmax_n15_ghz are the highest frequencies of the list 8, 10, 12, 14, 16, 20 and 24 GHz below which N = 16 and N = 15 divide right. div_fmin_ghz is the same search downward over 2 and 1 GHz for N = 16.
- Delays are rising edge to rising edge at mid-rail, measured at N = 16 and 5 GHz. The model's delay from t1 to the SAFF clock is divbuf_delay_ps + div_delay_ps + fbbuf_delay_ps.
- Edges are the slower of 10 to 90 percent rise and fall.
- Power is the mean over whole fb periods at N = 16 and 5 GHz, from the divider's own supply and from the buffers' supply.

## Results

| figure | tt | ss | ff |
|---|---|---|---|
| div_count_errors | 0 | 0 | 0 |
| second_cell_periods_n13, n14, n15 | 3 | 3 | 3 |
| second_cell_periods_n16 | 4 | 4 | 4 |
| div_fmax_ghz | 14 | 10 | 20 |
| div_fmax_n15_ghz | 14 | 10 | 20 |
| div_fmin_ghz | 1 or lower | 1 or lower | 1 or lower |
| divbuf_delay_ps | 8.1 | 10.8 | 6.2 |
| div_delay_ps | 26.3 | 36.5 | 19.3 |
| fbbuf_delay_ps | 11.9 | 16.0 | 9.2 |
| ck_edge_ps | 8.5 | 12.0 | 6.7 |
| fbclock_edge_ps | 8.8 | 12.4 | 6.9 |
| count_edge_ps | 14.5 | 25.2 | 8.6 |
| div_power_mw | 0.0068 | 0.0058 | 0.0082 |
| div_buffers_power_mw | 0.0041 | 0.0036 | 0.0048 |
| fb_runt_pulses | 0 | 0 | 0 |
| div_timepoints | 436743 | 384891 | 477658 |
| div_run_time_s | 165 | 201 | 200 |

All figures are schematic, without mismatch. The oscillator's top band reaches about 8.6 GHz at tt and 12.3 GHz at ff, so the first cell keeps a margin of about 1.6 at both corners. Outside the bench we ran N = 16 and N = 15 at 8 GHz and N = 16 at 1 GHz at ss and -40 °C and at ff, 125 °C and 0.665 V, and every run divided right.

The table was printed by `CORNER=c python3 benches/divider.py` at each corner, on the decks of commit b6f48df, which added this note (run folders build/runs/c/divider). Those decks had the 2-fin output stage in fbbuf, so fbbuf_delay_ps and fbclock_edge_ps predate the present fbbuf. The runs outside the bench were not recorded, and neither was the run behind the oscillator's top-band figures in this paragraph.
