# lane: sampling at the pulse peak

- Failed: with the slicer clocks placed at the peak of the measured pulse response (656 ps after the symbol's
  edge), the tt lane ran error-free but its smallest inner eye was 48 mV, and the eye plot showed the sampling
  instant at the left edge of the open region (benches/lane.py, tt).
- Cause: the CTLE at the replica's code over-equalises (post-cursor -18 mV per level against a 94 mV peak), so
  the pulse peaks early on a steep edge where the neighbouring cursors are large.
- Fix: the phase is chosen by the largest worst-case eye (2 h0 - 6 sum |hk|), taken as the smallest over
  +-50 ps around each candidate (whipcord/lane.py, sampling_phase). At 865 ps the eye is 115 mV and 342 ps wide.
