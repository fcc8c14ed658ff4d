* noise_comparator.sp   comparator input noise, estimated from .noise

.include $ROOT/benches/comparator_noise.inc

.control
echo "comparator_noise_uv = $&noise_uv"
.endc
.end
