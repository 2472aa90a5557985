# logic: the idle-exit command's re-alignment was lost

What failed: after the zero-seed fix (logic-zero-seed-lock), the idle exit still did not
complete: every receiver stayed in its stopped state after the exit command (seen in a debug
trace of the first DQ's checker state in the lane's top for the logic).

Cause: the exit command and the end of idle are one word clock apart: the command arrives while
the receivers' `off` input is still high, and the receiver gave `off` priority over `align_req`,
so the one-cycle re-alignment request was dropped and nothing restarted the hunt afterwards.

Fix: `align_req` takes priority over `off` in the receive word path (dq_rx); `off` alone still
stops the checker at idle entry.
