# Model: the tenth-amplitude record refused for a tail of 0.3 µV

## 1. Cause

On the cells of the 1/R-tracking bias the model stage at ss_cold stopped at the record rule: the tenth-amplitude pulse's tail "does not decay", with a fitted time constant of 564 UI against 240 (make model CORNER=ss_cold, schematic). Read from its record, the tail past 50 UI stayed between -0.24 and +0.30 µV, the few microvolts that the front end's ac couplings return over thousands of UI. The full-amplitude records already continued a tail under 10 µV rms at the slowest decay that the window resolves, but the tenth-amplitude record went through the fit alone.

## 2. Fix

check_record takes the same floor, scaled to its pulse: the tenth-amplitude record's tail continues at the slowest decay when it stays under 1 µV rms, and the cursor sum with that remainder must still lie within 0.1 mV of zero. A test holds a 0.3 µV tail accepted and a 3 µV one refused. The rerun at ss_cold passed the rule with a cursor sum of +0.036 mV.
