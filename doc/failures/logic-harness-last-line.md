# Logic: lane harness decided the capture's last bit against code 0

## 1. Cause

The lane harness fed idle lines (every comparator low, code 0) after a capture and decided and counted every line of it. The last bit of a capture therefore took code 0 as its pre-cursor neighbour. With a trained ffe_pre other than 0 that bit could be decided wrong and counted as a PRBS error that the lane never made. In the DSP equations a dicode PRBS7 capture ending in a 0 shows it at ffe_pre = -10 and dfe_tap = -48: the last 0 reads -64 + 70 against code 0 and is decided 1, though every bit decided against its true neighbour is right.

## 2. Fix

The last line of a capture only serves as the neighbour of the bit before it. The harness pads idle lines in front so that the line before the last ends a word, reads the decisions and the PRBS counters up to that word, and never decides or counts the last line. A capture of one line has nothing to decide and fails. The harness test keeps the case above (ffe_pre = -10, capture ending in a 0), which now decodes error-free.
