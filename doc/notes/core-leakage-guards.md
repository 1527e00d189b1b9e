# Core leakage bench without guards

The core_leakage bench printed settle_mv and judged only the reduction, so a source line still rising at the end of the run, or an array that lost its data, would have passed. It now quits with an error in either case.

## Settled source line

The footer opens at 2 us and the run ends at 20 us. VSSC rises to its offset (243 mV at ff_hot) with a time constant near 2.5 us there, and the bench averages it over 15 to 17 us and over 18 to 20 us. An exponential with that time constant moves 0.63 mV between the two window centres (14 and 17 us after the release) and is within 0.27 mV of its end value at 19 us. The run fails where the two averages differ by more than 1 mV.

The bound follows from what the figure needs. The clamp's current, and so the sleep current, rises about e-fold for each 40 mV on VSSC at 70 C, so a line 1 mV short of its offset reads the sleep current about 2.5 % low. A line that moves less than 1 mV over the last 3 us is within 1 mV of its offset for any time constant up to 4.3 us (3 us / ln 2). A time constant twice the expected one, 5 us, would move the line by 6.7 mV between the windows and fail. At ff_hot the bench measures 0.044 mV, so the source line settles faster than the estimate.

## Cells held

Every cell's two nodes are saved and counted at 20 us as in the offset bench: a cell counts as held where its stored side stands more than 0.3 V above the other. The run fails below 256.
