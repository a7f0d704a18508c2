* trim search: operating point for the nodeset of the bisection
.control
set num_threads=1
op
let offset_mv = (v(xdut.xcore.amp_out) - v(vref))*1e3
print offset_mv
print all > operating_point.txt

* When gmin stepping lands on a false point of the Krummenacher loop, try source stepping.
if abs(offset_mv) gt 10
  echo "retry: operating point with source stepping"
  option gminsteps=-1
  op
  let offset_mv = (v(xdut.xcore.amp_out) - v(vref))*1e3
  print offset_mv
  print all > operating_point.txt
end
.endc
