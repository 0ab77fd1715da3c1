# Level-set phase detector never cleared

## Symptom

A first leaner ft_pfd set its pump pulses from the comparator levels fa and fb and cleared them with a latch that reset once both levels were low. In the timing bench at tt the loop never pumped after pen rose, and the replica error stayed at -6.2 ns.

## Cause

fb rises 10 ns plus t0 into a frame and falls only after replica B is reset, about 28.5 ns, which is 8.5 ns into the next frame. With the current above lock, replica A fires about 5.5 ns into that next frame, before fb falls, so fa and fb are never low together and the latch never cleared.

## Fix

Each edge of fa and fb sets its own set-reset latch through a three-gate edge pulse, and the latches are cleared by the frame clear, by run low or by both being set, as the flip-flops were. A standalone check at tt with edges 7 ns apart either way, a missed frame and a frame in which fb is still high from the one before gives the expected dn and up pulses and one clamp frame.
