Loop-break resistor in the sweep bench
======================================

The sweep bench first broke its loop for ac with 1 GOhm and 1 F. The sense
input leaks about 0.4 pA through the kit's rhigh and cap_cmim models, which
dropped 0.4 mV across the 1 GOhm and shifted the settled sink current by
0.1 uA. The break resistor was lowered to 1 MOhm, which still opens the loop
above a few microhertz.
