Counter: a shortened window ran on through 255
==============================================

The window ended only when the clock tally equalled ``window - 1``. When
``window`` was lowered below the clocks already run, the tally went past the new
end, wrapped through 255 and ended the window some 200 clocks late, with a count
taken over that whole stretch. The counter bench (``tb/run.sh``, run by hand in
Icarus on the RTL before the change) gave 3138 failures, among them the three
directed cases where the window was cut from 200 clocks to 20 after 100 clocks,
and to 31 and to 1 after 30 clocks: none of them ended at the next clock.

The window now ends when the tally reaches ``window - 1`` or more, so a window
shortened below the clocks run ends at the next clock with the count gathered so
far. A window of 0 still wraps to a last clock of 255 and means 256 clocks. The
same bench then gave no failure (``signoff sim signoff/tinquell.toml counter_tb``).
