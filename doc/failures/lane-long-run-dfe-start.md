# Model: long-run errors from the DFE's start inside a run of ones

## 1. Cause

Once the pulse records carried their fitted remainder, the cursors ran to 256 and the long run's first decision moved from PRBS31 bit 106 to bit 256. PRBS31 from its all-ones seed opens with long runs, and bits 254 to 277 are 24 ones. The model's DFE started from a previous decision of 0, and with the dicode shape a run of equal bits leaves the ADC input near zero, so each decision copied the one before and the wrong start ran through the whole run. On the records of the model stage at tt, with nominal thresholds and no noise, the first 22 decisions were wrong and 6 of them lay past the 16 settling bits. Noise and jitter changed nothing, and the record without its remainder, padded to the same cursor span, gave the same 6 errors.

## 2. Fix

The long run's DFE starts from the bit sent before its first decision, as in a lane already running. The same records then gave no error in 1,000,062 bits at two noise seeds, with the remainder and without it. A test puts the first decision inside that run of ones.
