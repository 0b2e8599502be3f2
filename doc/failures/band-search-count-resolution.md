# band_search: neighbour decision too coarse for the warm margin

## Seen
The `warm` bench row warm_search_margin read 5.1, -81.9 and -32.9 mV at tt, ss and ff (CI run of 2026-12-21 03:12 UTC), while the oscillator's own share, row warm_drift_margin, read 181, 78 and 162 mV.

## Cause
The search chose between the last trial and its neighbour across 5.0 GHz on two separate 256-cycle counts. Each count can be one fb edge off (19.5 MHz), so the band kept could lie up to 19.5 MHz further from 5.0 GHz than half a band spacing. At ss each MHz there costs about 8 mV of vctrl. Separate 1024-cycle windows would still leave 4.9 MHz and about 39 mV at ss, against the 50 mV asked.

The 128-cycle windows of the first two bits had a hazard of their own. A trial misjudged by one of its counts (39 MHz) ends the search on that band, which can then lie further out than half a spacing plus the neighbour's error.

## Fix
- Bits 3 to 1 are counted over 256 reference cycles. A trial misjudged by one count lies within 19.5 MHz of 5.0 GHz, inside half a band spacing (26 to 33 MHz).
- Bit 0 and the neighbour are counted over 1024 cycles each, back to back from one start. The nearer band follows from their joint count over both windows and the settle between (2064 cycles). A joint count above target puts the mean of the two bands above 5.0 GHz, and then the slower band is the nearer. The joint count has a single count's error, not two, over twice the length.
- fb_total wraps after 1024 edges, inside a fine window, so band_search adds its growth each cycle into a 12-bit count. fb_count, its Gray code and its synchroniser are unchanged.
- The band register still reads the kept band's count in 256-cycle units (the fine count divided by 4).
- The `warm` bench reads the windows and the settle time from the RTL. The kept band can lie (FTARGET + S spacing / 2) / (2 N - S) beyond half a spacing, with N the fine window and S the settle in reference cycles, or FTARGET / 256 from 5.0 GHz after a misjudged early trial, whichever is further. That is 2.7 MHz at every corner.

With these windows the `warm` bench reads warm_search_margin at 156.6, 56.2 and 135.3 mV at tt, ss and ff. The search takes 18.5 us instead of 7.1 us, so the `model` bench's cold start moves to 22.5, 22.0 and 21.9 us, inside the 25 us limit. The logic bench case `cold_tt_near` puts 5.0 GHz 32.5 MHz below band 7 and 20 MHz above band 8. The search on single 256-cycle counts kept band 7 there, and the new search keeps band 8.
