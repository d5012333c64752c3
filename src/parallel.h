#pragma once

#include <cstddef>
#include <functional>

namespace opgate {

// body(0) to body(count - 1) on up to jobs threads; the first error is thrown once all have
// ended, and no index starts after it.
void in_parallel(size_t count, int jobs, const std::function<void(size_t)>& body);

}  // namespace opgate
