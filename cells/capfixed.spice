.subckt capfixed top bot

* 48 units of 32.4 fF, 0.78 c_nom, which puts c_nom at code 14 and leaves two codes spare at each end over the corners
* separate instances, so that each unit draws its own mismatch as it does in the drawn array
xunit0 top bot cap_cmim w=4.595u l=4.595u
xunit1 top bot cap_cmim w=4.595u l=4.595u
xunit2 top bot cap_cmim w=4.595u l=4.595u
xunit3 top bot cap_cmim w=4.595u l=4.595u
xunit4 top bot cap_cmim w=4.595u l=4.595u
xunit5 top bot cap_cmim w=4.595u l=4.595u
xunit6 top bot cap_cmim w=4.595u l=4.595u
xunit7 top bot cap_cmim w=4.595u l=4.595u
xunit8 top bot cap_cmim w=4.595u l=4.595u
xunit9 top bot cap_cmim w=4.595u l=4.595u
xunit10 top bot cap_cmim w=4.595u l=4.595u
xunit11 top bot cap_cmim w=4.595u l=4.595u
xunit12 top bot cap_cmim w=4.595u l=4.595u
xunit13 top bot cap_cmim w=4.595u l=4.595u
xunit14 top bot cap_cmim w=4.595u l=4.595u
xunit15 top bot cap_cmim w=4.595u l=4.595u
xunit16 top bot cap_cmim w=4.595u l=4.595u
xunit17 top bot cap_cmim w=4.595u l=4.595u
xunit18 top bot cap_cmim w=4.595u l=4.595u
xunit19 top bot cap_cmim w=4.595u l=4.595u
xunit20 top bot cap_cmim w=4.595u l=4.595u
xunit21 top bot cap_cmim w=4.595u l=4.595u
xunit22 top bot cap_cmim w=4.595u l=4.595u
xunit23 top bot cap_cmim w=4.595u l=4.595u
xunit24 top bot cap_cmim w=4.595u l=4.595u
xunit25 top bot cap_cmim w=4.595u l=4.595u
xunit26 top bot cap_cmim w=4.595u l=4.595u
xunit27 top bot cap_cmim w=4.595u l=4.595u
xunit28 top bot cap_cmim w=4.595u l=4.595u
xunit29 top bot cap_cmim w=4.595u l=4.595u
xunit30 top bot cap_cmim w=4.595u l=4.595u
xunit31 top bot cap_cmim w=4.595u l=4.595u
xunit32 top bot cap_cmim w=4.595u l=4.595u
xunit33 top bot cap_cmim w=4.595u l=4.595u
xunit34 top bot cap_cmim w=4.595u l=4.595u
xunit35 top bot cap_cmim w=4.595u l=4.595u
xunit36 top bot cap_cmim w=4.595u l=4.595u
xunit37 top bot cap_cmim w=4.595u l=4.595u
xunit38 top bot cap_cmim w=4.595u l=4.595u
xunit39 top bot cap_cmim w=4.595u l=4.595u
xunit40 top bot cap_cmim w=4.595u l=4.595u
xunit41 top bot cap_cmim w=4.595u l=4.595u
xunit42 top bot cap_cmim w=4.595u l=4.595u
xunit43 top bot cap_cmim w=4.595u l=4.595u
xunit44 top bot cap_cmim w=4.595u l=4.595u
xunit45 top bot cap_cmim w=4.595u l=4.595u
xunit46 top bot cap_cmim w=4.595u l=4.595u
xunit47 top bot cap_cmim w=4.595u l=4.595u

.ends capfixed
