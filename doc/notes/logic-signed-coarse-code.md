# Logic: deskew threshold code lost its sign

In the first deskew search three lanes never passed a code. Their coarse DAC code was +31 instead of
the threshold (2) plus their own trim in coarse steps (-1). The sum mixed an unsigned size cast of the
threshold with the signed trim, so the whole expression became unsigned and `>>>` shifted in zeros:
-1 became +31. The threshold and the trim are now formed in signed variables of their own before the
sum.
