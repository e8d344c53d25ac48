# Compiler cache for the build scripts, sourced from the tree's root
# Hash paths relative to the root, so that signoff's copies of the tree reuse the objects of the first build
cache_flags=""
if command -v ccache >/dev/null 2>&1; then
  export CCACHE_BASEDIR="$PWD"
  export CCACHE_NOHASHDIR=true
  export CCACHE_DIR="${CCACHE_DIR:-${HOME:-/tmp}/.cache/ccache}"
  cache_flags="-DCMAKE_CXX_COMPILER_LAUNCHER=ccache"
fi
