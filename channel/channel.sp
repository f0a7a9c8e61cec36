* ==============================================================================
* channel.sp : coupler, 10-inch stripline, coupler
* ==============================================================================
* Decks include coupler.sp and stripline.sp with this file (channel_text() in
* channel/netlist.py returns all three). Ground is node 0, and every port is
* 50 ohm to 0, so the channel expects 100-ohm differential terminations at
* both ends. rxp and rxn have no dc path inside the channel: the receiver's
* termination sets their common mode.
*
* ports   txp txn   transmitter side, driven line of the first coupler
*         rxp rxn   receiver side, coupled line of the second coupler

.subckt channel txp txn rxp rxn
Xsend  txp  txn  mbp  mbn  coupler
Xline  mbp  mbn  mrp  mrn  stripline
Xrecv  mrp  mrn  rxp  rxn  coupler
.ends channel
