# Loops: the AGC gave no verdict on a weak plant and adaptation timed out

## 1. Cause

A window with too few transitions must give the AGC no verdict. The first build counted the transitions of the decisions. On the tt plant with its cursors scaled by 0.5, whose data reaches beyond ±40 mV on about one sample in eleven at pk_gain 0, the DFE tap acquired at one ADC code and the decisions repeated their last bit, so no AGC window held a transition in eight samples. pk_gain stayed at 0, no step and no gain_short came, and adaptation timed out with adapt_fail at word 19,761 instead of failing with gain_short.

## 2. Fix

The AGC judges the raw codes throughout: a window gives a verdict when the sign of the raw codes (code 4 or more) changes on at least one sample in eight, whatever the decisions do. Settling counts still need the decisions to toggle on one sample in eight over 16 words. With the raw rule the same plant steps to pk_gain 7 at once while outer codes are rare and ends in fail with gain_short at word 3,543 (logic bench, case gain_short).
