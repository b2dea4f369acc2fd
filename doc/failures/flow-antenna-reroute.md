# flow: an antenna violation after detailed routing in every run

- Failed: in each of four runs of the flow on two threads (before and after the cost cuts) detailed routing left
  one to three nets breaking the antenna rule although the repair at global routing had passed them: _3258_; d[0],
  d[9] and d[15]; d[7] and demux.d_newer[10]; net74. The flow then inserts a diode on each and routes again, pin
  access and all: 350 CPU-s and 3 minutes before the cuts, about 245 CPU-s and 2.2 minutes after.
- Cause: the detailed routes of those nets differ from their global routes. A repair of the global routes of the
  run that broke it on d[7] and demux.d_newer[10], at a 30, 50 and 70 % margin on the ratios, took neither net
  (at 70 % it took 123 diodes, many on clock nets), so no margin reaches them. The input ports' nets run from the
  die's edge to a buffer's gate with nothing to drain them.
- Fix, in part: a diode on each input port's net before global routing (the run without them had only ports' nets
  break the rule after detailed routing; of two runs with them, one had one port's net, whose diode the placer
  had put five rows from its buffer); one repair at a 30 % margin after global routing in place of two. The second
  route stays. Tried and dropped: routing again with the first route's access points (-no_pin_access) after the
  diodes were inserted, which stopped the router on an assertion (its guide processing, coverPins) since a new
  diode has no preferred access point.
