# front: eye window shorter than the channel delay (bench measurement)

- Seen: with the 4 cm channel in tb_rx_front the output eye read 0.82 UI wide against 0.88 UI at the
  pads, as if rx_inbuf added 30 ps of jitter; a more linear pair (half the width) read the same 0.82 UI.
- Cause: the fold searched sampling phases 0 to 1.5 UI after each transmitted bit started. The channel's
  delay (about 250 ps) plus the buffer's (30 ps) put the eye's far edge beyond 1.5 UI, so the window cut
  the eye at its late side, more for the later output than for the pads.
- Fix: phases 0 to 2 UI (nj = 200). Both eyes then read 0.93 UI at tt; the buffer adds no visible width loss.
