# CTLE bank layout: a redraw landed on the previous drawing

- Failed: Magic DRC of the bank after moving a predecoder gate: 7 poly.2 and 16 diff/tap.3 errors where the gate's
  old and new places overlapped.
- Cause: the drawing procedure loaded ctle_bank by name, and Magic read the cell saved by the previous run from the
  folder, so the new drawing went on top of the old one.
- Fix: the procedure deletes any cell of that name in memory and creates it empty before drawing (device cells too).
