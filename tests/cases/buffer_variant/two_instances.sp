* Stand-in deck with two buffers
* A comment may name vbuf anywhere.
Vdd vdd 0 1.8
Xbuf_high vdd 0 ibias vin fb_high out_high vbuf
Xbuf_low vdd 0 ibias vin fb_low out_low vbuf
Xother vdd 0 out_high cell_of_vbuf_kind
.end
