%PDF-1.4 ronmux_sw
stream
.subckt ronmux_sw in out
\x00\x01 endstream
