# Reference mirror out of headroom at sf_cold

readpath at sf_cold (schematic) read the shifted virgin cell as programmed. The pmos mirror of the reference current was 2/12, and at sf_cold with a 1.5 V supply it needed more source-gate voltage than the supply gave, so its gate pg sat at 34 mV and pushed the nfet mirror below it into triode. The reference copied onto the decision node was then well under the reference cell's current. The pmos devices are now 3.5/7, at the floating-gate device's W/L and the same 24 um2, and the run reads both cells correctly.
