# Calibration steps without a bound

The sequencer waited in the preset until 64 good I period reads were in, in SETTLE until 64 clean
words came, and in ACQUIRE after centring until 16 clean words came, each without a limit. A gain
trim that came out zero, void or saturated fell back silently to the counted G. A TDC whose
calibration tap never delivered a read, or a loop that never settled, left the logic in PRESET or
SETTLE with lock low and no status bit set, which the SoC cannot tell from a start still running.

Fix: each wait counts reference cycles (512 for the reads and for ACQUIRE, 1024 for SETTLE), a trim
whose G is void or not within half to twice the counted G is repeated after a new ACQUIRE, and the
third failing trim ends it. At a bound the sequencer stops in FAIL with lock low, and STATUS shows
cal_fail with the step that failed. A start write leaves FAIL and starts again from the band search.
