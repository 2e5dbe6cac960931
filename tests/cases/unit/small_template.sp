* uvula-ladder unit test: {{cell}} point block template
* ---------------------------------------------------------------------------
* small_template.sp: template for the fill and expand tests
* ---------------------------------------------------------------------------

v1 a 0 {{vdd}}
r1 a 0 1k

.control
* begin point
alter r1 {{resistance}}
op
let {{p}}_current = i(v1)
print {{p}}_current
* end point
.endc
.end
