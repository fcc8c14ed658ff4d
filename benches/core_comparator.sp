* core_comparator.sp   input noise of the drawn comparator, estimated from .noise
*
* The body is that of the macro's comparator noise bench, here on the
* extracted comparator.

.include $ROOT/benches/comparator_noise.inc

.control
echo "noise_uv = $&noise_uv"
.endc
.end
