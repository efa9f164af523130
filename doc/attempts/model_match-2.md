# model_match at tt, attempt 2

Change: the model's phase-step case clears its plant at the release, so that its first capture
is at the first reference edge after it, as in the bench. The bench's runs are those of attempt 1,
read again (loop.json of that run); only the model was run again.

Figure: settling run 15.1 %, ten transistor cycles 37.0 %, so 37.0 %. The settling run now
agrees in latency and in its first three cycles to within 0.3 step.

In the ten cycles the model and the whole deck give the logic the same bus codes (129, 128 and
129 in the same order, one cycle apart by where each is read), yet the whole deck's phase falls
by about 0.25 step a cycle more than the model's. A DCO running about 0.8 code faster at codes
128 and 129 than the fitted line would give that, while the feedback period before the
reference was placed read 0.01 code from it. The ten cycles stay within two steps of lock, so
such a difference is as large as the response itself. The TDC's window offsets near two steps
(up to 0.25 step) add to it.
