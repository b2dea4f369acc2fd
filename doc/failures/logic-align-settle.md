# logic: alignment started before the middle codes settled

- Failed: every training on the model locked at rotation 1 instead of 0; the first rotation never locked.
- Cause: the aligner started on the edge that moved both t1 codes from the plateau scan's last code (127) to the
  plateau's centre. The first rotation's 24 words still carried decisions made at code 127 (the DAC settles in
  about 130 ns, and the bench replays up to 64 d words made at the old codes), so its msb stream was all zero.
- Fix: training waits SETTLE_CYCLES (64 clk125 cycles) after setting the middle codes before it starts the
  aligner, as it does before counting at each code of a sweep. Every case now locks at the first rotation.
