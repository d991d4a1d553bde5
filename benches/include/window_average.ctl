* ============================================================================
* window_average.ctl  Average of d over a transient's last stretch
* ============================================================================
* Runs inside a .control block after a transient. Needs the vector d and the
* variable window_from. Sets the vector window_average, and window_found to
* 0 when no time point lies on window_from.
*
* The average is the trapezoid over the time points less each interval's
* term h^3 f''/12. The plain trapezoid reads a rectified sine low by about
* (2 pi/N)^2/12 at N points a period, 0.13% at N = 50.

let t = time
let n = length(t)
let window_end = t[n-1]
let window_tolerance = 1e-6 * (window_end - $window_from)

* intervals, slopes and curvature at the inner points
let h = t[1,n-1] - t[0,n-2]
let slope = (d[1,n-1] - d[0,n-2]) / h
let bend = 2 * (slope[1,n-2] - slope[0,n-3]) / (h[1,n-2] + h[0,n-3])

* trapezoid over the intervals that start inside the window
let from = $window_from - window_tolerance
let inside = t[0,n-2] ge from
let first = vecmin(t + 1e3 * (t lt from))
let area = mean(inside * h * (d[1,n-1] + d[0,n-2]) / 2) * (n - 1)

* An interval's curvature is the mean of its two ends' where they agree
* within a factor of three, else the smaller of them, or none where they
* differ in sign. A kink at a reference edge then adds no term.
let inner = t[1,n-3] ge from
let hi = h[1,n-3]
let left = bend[0,n-4]
let right = bend[1,n-3]
let agree = abs(left - right) le 0.5 * (abs(left) + abs(right))
let same = (left * right) gt 0
let smaller = same * ((abs(left) lt abs(right)) * left + (abs(left) ge abs(right)) * right)
let curvature = agree * (left + right) / 2 + (1 - agree) * smaller
let term = mean(inner * hi * hi * hi * curvature / 12) * (n - 3)

* the last interval with its left end's curvature only
let hlast = h[n-2]
let term = term + hlast * hlast * hlast * bend[n-3] / 12
let window_average = (area - term) / (window_end - first)

set window_found = 1
if abs(first - $window_from) > window_tolerance
  set window_found = 0
end
