# samp-layout-wiring: the drawn sampler's wires slow it far beyond the schematic's estimates

- Seen: the first drawings of the matched sampler (layout/sa_sampler.tcl, 2026-12-21), a generic scheme of
  device rows with a met1 track channel under and over each row (one track a net, met2 drops, met3 risers in
  side lanes), DRC clean and LVS matched, extracted (signoff extract): AN/AP 21 to 26 fF, S/R 15 fF, Q/QB
  10 to 26 fF of wiring against the schematic's 0.75 fF estimates; bench sampler at slow on that extraction
  597.8 to 604.9 ps on its first 4 samples (build/co/sCx_slow, stopped), against 314.1 to 333.4 ps on the
  schematic (build/co/sC_slow). A scratch copy of tb_sa_sampler's first cycles at slow (build/co/scr)
  gave 586 to 780 ps on the channel variants. The same scratch deck with 20 fF added on AN/AP moved the
  schematic by +68 ps, 15 fF on S/R by +67 ps, 12 fF on Q/QB by +53 ps, 15 fF on XP/XN by +15 ps.
- Cause: a track channel gives every net of a row a track the row's width long in each channel it touches,
  and the common-centroid pairs take their nets across the whole row; the latch's nodes, the first
  inverters' outputs and Q/QB are the sensitive ones.
- Fix: the present floorplan: columns of an nfet under a pfet with a met1 gate strip and a met2 drain line,
  jogs between neighbouring columns, met3 only for what crosses the centre line (AN 10.9 fF, S 3.6 fF, Q
  10.7 fF); the sizes re-chosen on the extraction (first inverters' pfet 3, second inverters' nfet 4.5, the
  NANDs' pull-ups 8 and series nfets 4, tail 14: the scratch deck from 448 to 389 ps). Twin tracks change
  places at the centre line so that each net's risers mirror its twin's, and a VSS line on the centre line
  gives XN the neighbour that XP has outside: without them the scratch deck's +20 mV and -20 mV cases
  differed by 49 ps, and bench sampler's trip points (4 samples) averaged +11.0 mV (build/co/sDx_slow).
