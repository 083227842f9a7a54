# Flipped followers of the replica out of saturation

## Failure

The first flipped followers on the replica drains left DA and X apart again. With 1/2 um followers
on TR the drift was +4.9 % at tt (X 15 mV below DA at 85 C). With 0.5/4 um followers and 8 um
loads it was +9.1 %. With the follower gates on VBN, X fell to 0.10 to 0.15 V and the drift was
+2.0 to +2.9 %, and a narrower follower took X to 0.06 V and the drift to +11 to +12.5 %. Weak
followers on TR with XMnx in two 1 um fingers gave +5.1 % at tt, +4.1 % at ss_cold and +7.8 % at
ff_hot.

## Cause

A follower works only while its drain sits well above its source. The load gate voltage ZA or ZB
was 60 to 100 mV above DA or X, so the follower sat in or near triode, and its gate-source voltage
followed its drain: a 0.5/4 um follower at 1.16 uA and 85 C moved its source by 6 mV for 26 mV on
its drain. ZB fell further than ZA at 85 C because XMnx carried less current per um than the
mirror diode. On VBN the loads themselves ran near triode.

## Fix

The followers run in weak inversion (8/2 um) with their gates on TR, so DA and X sit about 0.4 V,
one small gate voltage below TR. The loads run in strong inversion (2/8 um) and XMnx at the mirror
diode's density, so ZA and ZB sit 0.13 to 0.3 V above DA and X at every corner. DA and X then
agree within 6 mV from -40 to 85 C, and the drift is +1.4 % at tt and +1.4 to +1.6 % at the other
corners.

## Run

Replica probe deck and span deck at tt, ss_cold and ff_hot for each follower, and a device deck of
one follower at two drain voltages at 85 C.
