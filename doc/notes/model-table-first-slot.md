# Frequency table: the first code after reset read high

## Failure

In the first tt table the coarse step from code 7 to 8 read 1.66 percent where its neighbours gave 1.50 and 1.59.
Codes 0 to 7 and 8 to 15 run in two decks, and code 8 with fine 0 is the first slot of the second deck.

## Cause

The ring supply is still settling for about 2 ns after reset, and the first slot's window opened 1.5 ns after it, so
the first code read about 0.1 percent fast (two fine LSBs).

## Fix

The first slot of every frequency deck is 0.8 ns longer, with its window moved by the same time.

## Run

`CORNER=tt python3 benches/pll.py model`, commit 5139645, run folder build/runs/tt/model.
